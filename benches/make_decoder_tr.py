# Writes decoder_tr.sp
from pathlib import Path

from penvane.measure.decoder_tr import HOLD, code_sequence, stimulus

OUTPUTS = [f"t{index}" for index in range(1, 8)]
BITS = [f"q{bit}" for bit in range(5)]


def deck():
    codes = code_sequence()
    lines = [
        "decoder_tr: thermometer decoder and binary path over every code transition",
        "* Written by benches/make_decoder_tr.py; change that script and run it again rather than editing here.",
        f"* The inputs step through {len(codes)} codes, {HOLD * 1e9:g} ns each, so that every one of the 56",
        "* transitions between two codes happens once. Every decoder output and every binary-path output",
        "* drives the data input of a latch held transparent, its heaviest state. The five binary inputs",
        "* follow c, so that the two halves switch together.",
        "",
        "* Solve with KLU",
        ".option klu",
        "",
        "vsup vdd 0 {vdd}",
        "",
        "* Code sequence",
        stimulus().rstrip("\n"),
        "",
        "* Decoder and binary path",
        "xdecoder a b c " + " ".join(OUTPUTS) + " vdd 0 decoder",
        "xbinary c c c c c " + " ".join(BITS) + " vdd 0 binary_buffer",
        "",
        "* Latch inputs as the loads",
    ]
    for net in OUTPUTS + BITS:
        lines.append(f"xload_{net} {net} vdd load_{net}_q load_{net}_qb vdd 0 latch")
    lines += ["", ".control", "set num_threads=1", f"tran 40p {len(codes) * HOLD * 1e9:g}n",
              "write decoder_tr.raw v(vdd) v(a) v(b) v(c) " + " ".join(f"v({net})" for net in OUTPUTS + BITS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).resolve().parent / "decoder_tr.sp"
    target.write_text(deck())
    print(f"make_decoder_tr: wrote {target} with {len(code_sequence())} codes")
