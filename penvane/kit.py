# Process kit access
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

DEFAULT_KIT = "sky130A"

# Bin edges are read from metres, so allow for the rounding
EDGE_UM = 1e-6


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Bin:
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, width, length):
        return (self.lmin - EDGE_UM <= length <= self.lmax + EDGE_UM
                and self.wmin - EDGE_UM <= width <= self.wmax + EDGE_UM)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds the process kits")
    path = Path(root)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={root} is not a folder")
    return path


@dataclass(frozen=True)
class Kit:
    name: str = DEFAULT_KIT

    def __post_init__(self):
        if not self.path.is_dir():
            present = sorted(p.name for p in pdk_root().iterdir() if p.is_dir())
            raise KitError(f"kit {self.name!r} is not installed under {pdk_root()} "
                           f"(present: {', '.join(present)})")
        if not self.models_dir.is_dir():
            raise KitError(f"kit {self.name!r} has no ngspice model library at {self.models_dir}")

    @property
    def path(self):
        return pdk_root() / self.name

    @property
    def models_dir(self):
        return self.path / "libs.tech" / "combined"

    @property
    def magicrc(self):
        return self.path / "libs.tech" / "magic" / f"{self.name}.magicrc"

    @property
    def fet_models(self):
        return self.models_dir / "continuous" / "models_fet.spice"

    def header(self, process="tt", temp=27.0, mismatch=False, seed=None):
        """Model includes for one corner, in the order the kit's library uses."""
        if process not in ("tt", "ss", "ff", "sf", "fs"):
            raise KitError(f"unknown process corner {process!r}")
        base = self.models_dir
        lines = [
            f".param MC_MM_SWITCH={1 if mismatch else 0}",
            ".param MC_PR_SWITCH=0",
            ".param corner_factor=1",
            ".param process_mc_factor=1",
            ".param mismatch_factor=1",
            f".include {base}/continuous/parameters_fet_{process}.spice",
            f".include {base}/continuous/parameters_res_nom.spice",
            f".include {base}/continuous/parameters_cap_nom.spice",
        ]
        for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
            lines.append(f".include {base}/continuous/models_{part}.spice")
        lines += [
            f".include {base}/corners/{process}.spice",
            f".include {base}/corners/{process}/specialized_cells.spice",
            f".include {base}/rescap/res_typical__cap_typical.spice",
            f".include {base}/rescap/res_typical__cap_typical__lin.spice",
        ]
        if seed is not None:
            lines.append(f".option seed={int(seed)}")
        lines.append(f".temp {temp}")
        return "\n".join(lines) + "\n"

    def bins(self, device):
        return _read_bins(str(self.fet_models), device)

    def check_size(self, device, width, length):
        """Refuse a W and L that no model bin of the device covers."""
        bins = self.bins(device)
        if not any(b.holds(width, length) for b in bins):
            lmin = min(b.lmin for b in bins)
            lmax = max(b.lmax for b in bins)
            wmin = min(b.wmin for b in bins)
            wmax = max(b.wmax for b in bins)
            raise KitError(f"{device} has no model bin for W={width} um, L={length} um "
                           f"(L {lmin:.4g} to {lmax:.4g} um, W {wmin:.4g} to {wmax:.4g} um)")


@lru_cache(maxsize=None)
def _read_bins(model_file, device):
    text = Path(model_file).read_text()
    start = re.search(rf"^\.subckt\s+sky130_fd_pr__{re.escape(device)}\s", text, re.M)
    if not start:
        raise KitError(f"device {device!r} is not in the kit's models ({model_file})")
    end = text.find(".ends", start.end())
    body = text[start.end():end]

    # Read the geometric limits of every binned model
    bins = []
    for model in re.finditer(r"^\.model\s+\S+\s+[np]mos(.*?)(?=^\.model|\Z)", body, re.M | re.S):
        fields = dict(re.findall(r"\b([lw]m(?:in|ax))\s*=\s*([-+0-9.eE]+)", model.group(1)))
        if len(fields) != 4:
            raise KitError(f"a model of {device} lacks lmin, lmax, wmin or wmax")
        metres = {key: float(value) * 1e6 for key, value in fields.items()}
        bins.append(Bin(metres["lmin"], metres["lmax"], metres["wmin"], metres["wmax"]))
    if not bins:
        raise KitError(f"device {device!r} has no binned model in {model_file}")
    return tuple(bins)
