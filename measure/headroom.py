"""Headroom of the op-amp's tail, Vds minus Vdsat, on the netlist that signoff simulates.

Run by signoff as a command bench. Devices are renumbered in an extraction, so the tail is found by its
nets: the one NMOS of sw_opamp between tail and vss.
"""

import re
import sys
from pathlib import Path

from measure.drift import DriftError, command_setup, deck, run, values

ROOT = Path(__file__).resolve().parent.parent
MOS = re.compile(r"sky130_fd_pr__nfet_\w+$", re.IGNORECASE)


def tail_device(netlist_text):
    """ngspice's name of the tail inside sw_opamp, as in m.xdut.xamp.NAME (instance.model)."""
    inside = False
    found = []
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "sw_opamp"
            continue
        if keyword == ".ends":
            inside = False
            continue
        if inside and keyword.startswith("x") and len(words) >= 6 and MOS.match(words[5]):
            drain, _, source = (word.lower() for word in words[1:4])
            if {drain, source} == {"tail", "vss"}:
                found.append(f"{keyword}.m{words[5].lower()}")
    if len(found) != 1:
        raise DriftError(f"sw_opamp has {len(found)} NMOS between tail and vss, not one")
    return found[0]


def headroom_mv(figures):
    for name in ("tail_vds_mv", "tail_vdsat_mv"):
        if name not in figures:
            raise DriftError(f"the run did not print {name}")
    if not figures["tail_vdsat_mv"] > 0:
        raise DriftError(f"the tail's Vdsat is {figures['tail_vdsat_mv']} mV")
    return figures["tail_vds_mv"] - figures["tail_vdsat_mv"]


def main():
    setup = command_setup()
    if setup is None:
        return 2
    header, netlist, folder = setup
    try:
        body = (ROOT / "bench/tail_headroom.inc").read_text()
        body = body.replace("TAIL", tail_device(Path(netlist).read_text()))
        body = body.replace(".include code_reset.inc", f'.include "{ROOT}/bench/code_reset.inc"')
        figures = values(run(folder, "tail", deck("tail headroom", header, netlist, body, point=None)))
        headroom = headroom_mv(figures)
    except (DriftError, OSError) as error:
        print(f"error: {error}")
        return 1
    print(f"tail_vds_mv = {figures['tail_vds_mv']:.2f}")
    print(f"tail_vdsat_mv = {figures['tail_vdsat_mv']:.2f}")
    print(f"tail_headroom_mv = {headroom:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
