import argparse
import os
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, kit, openroad

SCRIPT = ROOT / "scripts" / "hold_buffers.tcl"
OUT = ROOT / "build" / "hold_buffers"
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
GUARD = 300  # s, far above the few seconds a run takes

# A netlist of one kit buffer, enough for the resizer to list the buffers of the libraries
NETLIST = """module hold_probe (a, y);
  input a;
  output y;
  sg13g2_buf_1 probe (.A(a), .X(y));
endmodule
"""

KEPT = re.compile(r"\[DEBUG RSZ-resizer\] (\S+) added to hold buffer")
CHOSEN = re.compile(r"(\S+) is the buffer chosen for hold fixing")
REPORT = "Hold Buffer Report:"
DONE = "hold_buffers: done"
ERROR = re.compile(r"\[ERROR|\berror\b", re.I)


class HoldBufferError(Exception):
    pass


@dataclass
class HoldBuffers:
    candidates: list  # buffers that hold repair may insert, in the order the resizer kept them
    chosen: str


def parse_log(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in lines:
        if ERROR.search(line):
            raise HoldBufferError(f"openroad reported {line!r}")
    if not lines or lines[-1] != DONE:
        raise HoldBufferError("log does not end in the script's last line (run stopped or output truncated)")
    if REPORT not in lines:
        raise HoldBufferError("log has no hold buffer report")
    candidates = [match[1] for match in map(KEPT.fullmatch, lines) if match]
    if not candidates:
        raise HoldBufferError("the resizer kept no hold buffer")
    chosen = [match[1] for match in map(CHOSEN.fullmatch, lines) if match]
    if len(chosen) != 1:
        raise HoldBufferError(f"log names {len(chosen)} chosen hold buffers, not one")
    if chosen[0] not in candidates:
        raise HoldBufferError(f"the chosen buffer {chosen[0]} is not among the kept ones")
    return HoldBuffers(candidates, chosen[0])


def run(libs, lefs, folder, kit_name=kit.DEFAULT_KIT, guard=GUARD):
    """Hold-repair buffers of the kit's typical library with ours beside it."""
    try:
        kit_lefs = [kit.kit_file(kit_name, kit.TECH_LEF), kit.kit_file(kit_name, kit.CELL_LEF)]
        kit_lib = kit.kit_file(kit_name, KIT_LIB)
    except kit.KitError as error:
        raise HoldBufferError(str(error)) from None
    for path in [*libs, *lefs]:
        if not Path(path).is_file():
            raise HoldBufferError(f"{path} not found")

    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "hold_probe.v").write_text(NETLIST)
    environment = dict(os.environ, NETLIST=str(folder / "hold_probe.v"),
                       LEFS=" ".join(str(Path(path).resolve()) for path in [*kit_lefs, *lefs]),
                       LIBS=" ".join(str(Path(path).resolve()) for path in [kit_lib, *libs]))
    try:
        code, text = openroad.run_script(SCRIPT, folder, environment, guard)
        if code != 0:
            raise HoldBufferError(f"openroad exited with {code}")
        return parse_log(text)
    except (openroad.OpenroadError, HoldBufferError) as error:
        raise HoldBufferError(f"{error} (log in {folder})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ratrim.hold_buffers",
                                     description="Buffers that OpenROAD's hold repair keeps, ours beside the kit's.")
    parser.add_argument("--lib", action="append", required=True, help="our Liberty, typical corner")
    parser.add_argument("--lef", action="append", required=True, help="our cell LEF")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        found = run(args.lib, args.lef, args.out)
    except HoldBufferError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in found.candidates:
        print(f"{name}{'  (chosen)' if name == found.chosen else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
