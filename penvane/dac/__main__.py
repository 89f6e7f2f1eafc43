# Write the DAC netlist
import argparse
import sys

from penvane.build import write_netlist
from penvane.dac.assembly import DAC8


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the dac8 netlist")
    parser.add_argument("--out", default="build")
    options = parser.parse_args(argv)
    print(f"netlist {write_netlist(DAC8, options.out)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
