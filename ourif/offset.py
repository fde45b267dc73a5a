import os

import numpy as np

from .bisect import Bisection, signed_worst
from .codes import BITS, CLOCK, FIRST_CLOCK, FRAME, lsb_volts
from .pipe import Ngspice, SpiceError
from .record import report
from .waves import crossings, read_wrdata, value_at

FRAME_LIMIT = 40
# Tighter than the decks' 5e-3, because the search resolves 0.125 LSB; at
# 1e-2 one sample moved by a bracket.
OPTIONS = ".options method=gear reltol=2e-3 rshunt=1e12"
DECIDE_AT = 2.5 * CLOCK
CHECK_AT = 11 * CLOCK
STATE_FILE = "state.txt"
PROBES = ["v(dvalid)", "v(aiso)", "v(biso)"] + [f"v(dout{bit})" for bit in range(BITS)]

SHARED = ["benches/fixture.spice", "benches/rtl_controller.spice"]


def compose(root, header, netlist, vdd, vcm):
    lines = ["Ourif test-mode offset by bisection",
             f'.include "{header}"', f'.include "{netlist}"']
    for path in SHARED:
        with open(os.path.join(root, path)) as handle:
            lines.append(handle.read().replace("$ROOT", root))
    lines += [f"VINP inp_src 0 {vcm}", f"VINN inn_src 0 {vcm}", f"VTEST test 0 {vdd}",
              OPTIONS,
              f".tran 2n {FRAME_LIMIT * FRAME:.4g} uic",
              ".save " + " ".join(PROBES), ".end"]
    return "\n".join(lines) + "\n"


class Tester:
    """Sets A's level in even frames and B's in odd frames and bisects each.

    A level is set in clock 2 of the frame in which its CDAC samples, after the
    other CDAC's slot-15 edge and well before the tracking window in clocks 14
    and 15.
    """

    def __init__(self):
        self.search = {"a": Bisection(), "b": Bisection()}
        self.applied = {}
        self.used = set()
        self.result = {}

    def level_for(self, cdac, frame):
        self.applied[frame] = (cdac, self.search[cdac].level)
        return self.search[cdac].level

    def take(self, frame, code):
        """A valid code of the given sampling frame."""
        if frame in self.used or frame not in self.applied:
            return
        self.used.add(frame)
        cdac, level = self.applied[frame]
        search = self.search[cdac]
        if cdac in self.result or search.done or abs(level - search.level) > 1e-12:
            return
        search.update(code)
        if search.done:
            self.result[cdac] = search.estimate

    @property
    def finished(self):
        return len(self.result) == 2


def read_state(folder, vdd):
    wave = read_wrdata(os.path.join(folder, STATE_FILE), ["time"] + PROBES)
    time = wave["time"]
    valid = crossings(time, wave["v(dvalid)"], vdd / 2, rising=True)
    valid = valid[valid + 3e-9 < time[-1]]
    codes = np.zeros(len(valid), dtype=int)
    for bit in range(BITS):
        codes += (value_at(time, wave[f"v(dout{bit})"], valid + 3e-9) > vdd / 2).astype(int) << bit
    from_a = value_at(time, wave["v(aiso)"], valid) > vdd / 2
    b_rise = crossings(time, wave["v(biso)"], vdd / 2, rising=True)
    b_rise = b_rise[b_rise > FIRST_CLOCK]       # none from the supply ramp
    return valid, codes, from_a, b_rise


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    vcm = float(os.environ["SIGNOFF_VCM"])
    lsb = lsb_volts(vref)
    deck = os.path.join(folder, "offset.sp")
    with open(deck, "w") as handle:
        handle.write(compose(os.getcwd(), os.environ["SIGNOFF_HEADER"],
                             os.environ["SIGNOFF_NETLIST"], vdd, vcm))
    spice = Ngspice(deck, folder, os.path.join(folder, "offset.log"))
    tester = Tester()
    tester.level_for("a", 0)
    try:
        spice.command(f"stop when time > {3 * CLOCK + 67.5e-9:.4g}")
        spice.command("run")
        spice.command(f"wrdata {STATE_FILE} " + " ".join(PROBES))
        _, _, _, b_rise = read_state(folder, vdd)
        if len(b_rise) == 0:
            raise SystemExit("CDAC B never connected to the comparator in frame 0")
        frame_zero = b_rise[0] - 2 * CLOCK
        for stop in range(2, 2 * FRAME_LIMIT):
            frame, late = divmod(stop, 2)
            spice.command("delete all")
            spice.command(f"stop when time > {frame_zero + frame * FRAME + (CHECK_AT if late else DECIDE_AT):.6g}")
            spice.command("resume")
            spice.command(f"wrdata {STATE_FILE} " + " ".join(PROBES))
            valid, codes, from_a, _ = read_state(folder, vdd)
            for time, code, a in zip(valid, codes, from_a):
                sampled = int(round((time - frame_zero) / FRAME - 0.6)) - 1
                if (sampled % 2 == 0) != bool(a):
                    raise SystemExit(f"code at {time * 1e9:.1f} ns came from the wrong CDAC")
                tester.take(sampled, code)
            if tester.finished:
                break
            if not late:
                level = tester.level_for("a" if frame % 2 == 0 else "b", frame)
                spice.command(f"alter vinp {vcm + 0.5 * level * lsb:.9g}")
                spice.command(f"alter vinn {vcm - 0.5 * level * lsb:.9g}")
    except (SpiceError, RuntimeError) as error:
        raise SystemExit(str(error)) from error
    finally:
        spice.close()
    if not tester.finished:
        raise SystemExit(f"bisection unfinished after {FRAME_LIMIT} frames")
    report("frames", round(stop / 2, 1))
    report("offset_a_lsb", tester.result["a"])
    report("offset_b_lsb", tester.result["b"])
    report("offset_lsb", signed_worst([tester.result["a"], tester.result["b"]]))


if __name__ == "__main__":
    main()
