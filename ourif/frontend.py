import os
import re

from .codes import CLOCK, lsb_volts
from .pipe import Ngspice, SpiceError
from .record import report

FIRST_BOUND = 2.0
WIDE_BOUND = 8.0
WIDTH = 0.125
DELAY = 0.35e-9                         # bench selects cross mid-rail 0.4 ns after the edge
EDGE = 0.1e-9
DRIVER = 300                            # a side of slot drivers in parallel, estimated
READ_AT = 3 * CLOCK - 0.1e-9            # end of compare 1, before the rising edge registers it
HELD_AT = 3 * CLOCK + 2e-9              # after the StrongARM has reset
INPUT_AT = 2.5 * CLOCK - 0.3e-9         # comparator input just before PH2 of compare 1
STOP = HELD_AT + 0.1e-9
SETTLED = 0.8
RESULT = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class DecisionError(ValueError):
    pass


def search(decide, bound=FIRST_BOUND, wide=WIDE_BOUND, width=WIDTH):
    """Bracket of the input, in LSB, where the decision turns from low to high.

    Both ends of the bracket are simulated decisions, never inferred ones.
    """
    for limit in (bound, wide):
        low, high = -limit, limit
        if decide(high) and not decide(low):
            break
    else:
        raise DecisionError(f"no decision edge within +/-{wide} LSB")
    while high - low > width + 1e-12:
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
    return low, high


def read_results(text, names):
    """Values of the named measures in ngspice output."""
    found = {}
    for name, value in RESULT.findall(text):
        if name.lower() not in names:
            continue
        try:
            found[name.lower()] = float(value)
        except ValueError as error:
            raise DecisionError(f"{name} reads '{value}'") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise DecisionError(f"no value for {', '.join(missing)}")
    return found


def decision(values, vdd):
    """DEC at the end of the compare, checked against DECB and against the held state."""
    states = []
    for suffix in ("read", "held"):
        dec, decb = values[f"dec_{suffix}"], values[f"decb_{suffix}"]
        if dec > SETTLED * vdd and decb < (1 - SETTLED) * vdd:
            states.append(True)
        elif dec < (1 - SETTLED) * vdd and decb > SETTLED * vdd:
            states.append(False)
        else:
            raise DecisionError(f"unresolved decision at {suffix}: DEC {dec:.3f} V, DECB {decb:.3f} V")
    if states[0] != states[1]:
        raise DecisionError("the decision changed after compare 1")
    return states[0]


def compose(root, header, netlist, vdd, vref, vcm):
    lsb = lsb_volts(vref)
    lines = ["Ourif front-end offset by bisection",
             f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{os.path.join(root, "benches/frontend.spice")}"',
             ".param level=0",
             f"Vdd supply 0 {vdd}", "VSS vss 0 0", f"Vref reference 0 {vref}",
             f"Vidle idle 0 {vcm}"]

    # CLOCK
    # Clock c of the conversion frame starts at (c - 1) clocks, so compare 1
    # falls in the low phase of clock 3.
    lines += [f"Vck ck_source 0 pulse({vdd} 0 {CLOCK / 2:.6g} 100p 100p {CLOCK / 2 - 0.1e-9:.6g} {CLOCK:.6g})",
              "Rck ck_source ck 50",
              "XCLK ck supply ph2 supply vss frontend_clock"]

    # SELECTS
    iso = CLOCK + DELAY
    top = 1.5 * CLOCK + DELAY
    lines += [f"Viso iso 0 pwl(0 0 {iso:.6g} 0 {iso + EDGE:.6g} {vdd})",
              f"Visob isob 0 pwl(0 {vdd} {iso:.6g} {vdd} {iso + EDGE:.6g} 0)",
              f"Vtop topgb 0 pwl(0 0 {top:.6g} 0 {top + EDGE:.6g} {vdd})"]

    # BOTTOM NODES
    # Each half holds its sampled input until the drivers set the first DAC
    # state, H at VREF and L at VSS, early in clock 3.
    drive = 2 * CLOCK + DELAY
    for name, sign in (("p", "+"), ("n", "-")):
        held = f"{{{vcm}{sign}0.5*level*{lsb:.9g}}}"
        for side, level in (("h", vref), ("l", 0)):
            lines += [f"V{name}{side} {name}{side}_source 0 pwl(0 {held} {drive:.6g} {held} "
                      f"{drive + EDGE:.6g} {level})",
                      f"R{name}{side} {name}{side}_source {name}{side} {DRIVER}"]

    lines += ["XFE ph pl nh nl idle topp topn reference topgb iso isob ph2 dec decb supply vss frontend",
              ".options method=gear reltol=1e-4 rshunt=1e12",
              ".end"]
    return "\n".join(lines) + "\n"


MEASURES = {"dec_read": f"find v(dec) at={READ_AT:.6g}", "decb_read": f"find v(decb) at={READ_AT:.6g}",
            "dec_held": f"find v(dec) at={HELD_AT:.6g}", "decb_held": f"find v(decb) at={HELD_AT:.6g}",
            "cmpn_in": f"find v(xfe.cmpn) at={INPUT_AT:.6g}", "cmpp_in": f"find v(xfe.cmpp) at={INPUT_AT:.6g}"}


class Frontend:
    """One mismatch sample in one ngspice session, rerun at each input level."""

    def __init__(self, spice, vdd):
        self.spice = spice
        self.vdd = vdd
        self.runs = 0
        self.inputs = {}

    def decide(self, level):
        self.spice.command(f"alterparam level={level:.9g}")
        self.spice.command("reset")
        self.spice.command(f"tran 50p {STOP:.6g}")
        text = "".join(self.spice.command(f"meas tran {name} {how}") for name, how in MEASURES.items())
        values = read_results(text, MEASURES)
        self.runs += 1
        self.inputs[level] = values["cmpn_in"] - values["cmpp_in"]
        return decision(values, self.vdd)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    vcm = float(os.environ["SIGNOFF_VCM"])
    deck = os.path.join(folder, "frontend.sp")
    with open(deck, "w") as handle:
        handle.write(compose(os.getcwd(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                             vdd, vref, vcm))
    spice = Ngspice(deck, folder, os.path.join(folder, "frontend.log"))
    bench = Frontend(spice, vdd)
    try:
        low, high = search(bench.decide)
    except (SpiceError, DecisionError) as error:
        raise SystemExit(str(error)) from error
    finally:
        spice.close()

    # The two ends of the bracket give the top-plate attenuation without the offset.
    lsb = lsb_volts(vref)
    attenuation = (bench.inputs[high] - bench.inputs[low]) / ((high - low) * lsb)
    offset = 0.5 * (low + high)
    report("runs", bench.runs)
    report("bracket_lsb", high - low)
    report("attenuation", attenuation)
    report("offset_mv", 1e3 * offset * lsb * attenuation)
    report("offset_lsb", offset)


if __name__ == "__main__":
    main()
