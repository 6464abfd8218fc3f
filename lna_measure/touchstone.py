import argparse
from pathlib import Path

from lna_measure.sparams import DIFFERENTIAL_IMPEDANCE, PORT_IMPEDANCE, differential_two_port, read_four_port
from lna_measure.wrdata import MeasureError, run

MODES = ("hg", "lg")
MID_CODE = 4
MODE_NAMES = {"hg": "high gain (hg = 1)", "lg": "high linearity (hg = 0)"}


def write_touchstone(run_dir, out_dir, code=MID_CODE, comments=()):
    """Single-ended four-port and differential two-port of each mode, as Touchstone files in out_dir."""
    run_dir, out_dir = Path(run_dir), Path(out_dir)

    # read both modes before writing, so a bad file leaves no half set behind
    networks = {mode: read_four_port(run_dir / f"sp_{mode}_code{code}.txt") for mode in MODES}

    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for mode, four_port in networks.items():
        heading = [*comments, f"{MODE_NAMES[mode]}, trim code {code}"]
        two_port = differential_two_port(four_port)
        outputs = [
            (four_port, f"lna_{mode}_code{code}",
             f"single-ended ports 1 to 4: inp, inn, outp, outn, {PORT_IMPEDANCE:g} ohm each"),
            (two_port, f"lna_{mode}_code{code}_dd",
             f"differential ports 1, 2: in, out, {DIFFERENTIAL_IMPEDANCE:g} ohm each, outputs unloaded"),
        ]
        for network, name, ports in outputs:
            network.comments = "\n".join([*heading, ports])
            network.write_touchstone(name, dir=out_dir, skrf_comment=False)
            written.append(out_dir / f"{name}.s{network.nports}p")
    return written


def main():
    parser = argparse.ArgumentParser(
        prog="python3 -m lna_measure.touchstone",
        description="Touchstone files of both modes from the sp bench's four-port tables.")
    parser.add_argument("run_dir", help="run folder holding sp_hg_codeN.txt and sp_lg_codeN.txt")
    parser.add_argument("out_dir", help="folder for the .s4p and .s2p files")
    parser.add_argument("--code", type=int, default=MID_CODE, help="trim code")
    parser.add_argument("--comment", action="append", default=[], help="comment line for every file")
    args = parser.parse_args()
    if not 0 <= args.code <= 7:
        raise MeasureError(f"trim code {args.code} is outside 0 to 7")
    for path in write_touchstone(args.run_dir, args.out_dir, args.code, args.comment):
        print(f"wrote {path}")


if __name__ == "__main__":
    run(main)
