import math
import os
import resource
import subprocess
import time

import numpy as np

from . import frontend
from .codes import CLOCK, FRAME, lsb_volts
from .pipe import Ngspice, SpiceError
from .record import report

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HARNESS = os.path.join(ROOT, "build/model/ourif_model_tb")
NODES = 20
UNITS = [4] * 13 + [2, 1, 1, 4, 2, 1, 1]
NODE_NAMES = [f"s{k}" for k in range(13)] + ["s13a", "s13b", "s13c", "s14", "s15a", "s15b", "s15c"]
SLOT_OF = list(range(13)) + [13, 13, 13, 14, 15, 15, 15]
BANK_OF = [slot // 4 for slot in SLOT_OF]
UNIT_AREA_UM2 = 4.03 * 4.03             # cap_cmim unit of cdac_array
FRAME_START = 10.05e-9 + 3 * CLOCK      # fourth CLK rise of the harness, clock 0 of frame 0
FIRST_FALL = FRAME_START + CLOCK / 2    # falling CLK edge of slot 0 of frame 0
CODE_EDGE = FRAME_START + 10 * CLOCK    # rising edge that starts clock 10 of frame 0
SELECT_DELAY = 0.4e-9                   # bridge delay of the transistor benches
AHEAD = 5e-12                           # stimulus point ahead of the sampling edge

REQUIRED = (["d_s", "select_delay_s", "vref_v", "vcm_v", "c_comparator_f", "c_history_f", "ct_a_f", "ct_b_f",
             "share_residual", "share_charge_history_c", "share_charge_node_c", "share_charge_history_slope_c",
             "share_charge_node_slope_c", "share_lent_c", "share_lent_slope_c", "sample_gain", "sample_offset_v",
             "offset_v",
             "comparator_noise_v", "ktc", "ktc_sample_v", "ktc_share_history_v", "ktc_share_node_v",
             "mismatch", "unit_area_um2"]
            + [f"{kind}_{cdac}{node}_f" for kind in ("c", "cp") for cdac in "ab" for node in range(NODES)])


class ModelError(RuntimeError):
    pass


# PARAMETER FILES

def write_parameters(parameters, path):
    missing = [name for name in REQUIRED if name not in parameters]
    if missing:
        raise ModelError(f"model parameters missing: {', '.join(missing)}")
    with open(path, "w") as handle:
        for name in sorted(parameters):
            value = float(parameters[name])
            if not math.isfinite(value):
                raise ModelError(f"model parameter {name} is {value}")
            handle.write(f"{name} {value:.9e}\n")


def read_parameters(path):
    parameters = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ModelError(f"{path}:{number}: expected 'name value'")
            try:
                parameters[fields[0]] = float(fields[1])
            except ValueError as error:
                raise ModelError(f"{path}:{number}: '{fields[1]}' is not a number") from error
    return parameters


def ideal_parameters(vref=1.0, vcm=0.6, delay=1.5e-9, unit=25e-15):
    """Equal units, no parasitics, no noise, no offset: the filter of H(z) exactly."""
    parameters = {"d_s": delay, "select_delay_s": SELECT_DELAY, "vref_v": vref, "vcm_v": vcm,
                  "c_comparator_f": 0.0, "c_history_f": 32 * unit, "ct_a_f": 0.0, "ct_b_f": 0.0,
                  "share_residual": 0.0, "share_charge_history_c": 0.0, "share_charge_node_c": 0.0,
                  "share_charge_history_slope_c": 0.0, "share_charge_node_slope_c": 0.0,
                  "share_lent_c": 0.0, "share_lent_slope_c": 0.0,
                  "sample_gain": 0.0, "sample_offset_v": 0.0, "offset_v": 0.0, "comparator_noise_v": 0.0, "ktc": 0, "ktc_sample_v": 0.0,
                  "ktc_share_history_v": 0.0, "ktc_share_node_v": 0.0, "mismatch": 0,
                  "unit_area_um2": UNIT_AREA_UM2}
    for cdac in "ab":
        for node in range(NODES):
            parameters[f"c_{cdac}{node}_f"] = UNITS[node] * unit
            parameters[f"cp_{cdac}{node}_f"] = 0.0
    return parameters


# STIMULUS AND RUNS

def sampling_instants(delay, count):
    """Falling PH1D edges of the harness, one a clock from clock 0 of frame 0."""
    return FIRST_FALL + delay + CLOCK * np.arange(count)


def write_stimulus(points, path):
    """points: (time_s, vdiff_V, test) in rising time order."""
    with open(path, "w") as handle:
        for at, value, test in points:
            handle.write(f"{at:.12e} {value:.9e} {int(test)}\n")


def sampled_stimulus(signal, delay, frames, test=False):
    """One point just ahead of every sampling edge, so each edge takes signal(edge) exactly."""
    instants = sampling_instants(delay, 16 * frames)
    points = [(0.0, signal(instants[0]), test)]
    points += [(at - AHEAD, signal(at), test) for at in instants]
    points.append((instants[-1] + FRAME, signal(instants[-1]), test))
    return points, instants


def read_codes(path):
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 4 or fields[3] not in ("A", "B", "-"):
                raise ModelError(f"{path}:{number}: unreadable code line '{line.strip()}'")
            codes.append((float(fields[0]), int(fields[1]), int(fields[2]), fields[3]))
    return codes


def read_held(path):
    held = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 3 or fields[1] not in ("A", "B"):
                raise ModelError(f"{path}:{number}: unreadable held line '{line.strip()}'")
            held.append((float(fields[0]), fields[1], float(fields[2])))
    return held


def run(parameters, stimulus, folder, seed=1, stop=None, name="model"):
    """Codes and held differentials at compare 1 from one run of the harness."""
    harness = HARNESS
    if not os.access(harness, os.X_OK):
        raise ModelError(f"{HARNESS} is not built (make model)")
    os.makedirs(folder, exist_ok=True)
    files = {kind: os.path.join(folder, f"{name}.{kind}.txt") for kind in ("params", "stimulus", "codes", "held")}
    write_parameters(parameters, files["params"])
    write_stimulus(stimulus, files["stimulus"])
    command = [harness, f"+model_params={files['params']}", f"+stimulus={files['stimulus']}",
               f"+codes={files['codes']}", f"+held={files['held']}", f"+seed={int(seed)}"]
    if stop is not None:
        command.append(f"+stop={stop:.12e}")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or "contention" in result.stdout:
        raise ModelError(f"model run {name} failed:\n{(result.stdout + result.stderr)[-2000:]}")
    return read_codes(files["codes"]), read_held(files["held"])


def simulate(parameters, stimulus, folder, seed=1, stop=None):
    """List of (time_s, code, dvalid, cdac) from one run of the harness."""
    return run(parameters, stimulus, folder, seed, stop)[0]


# MEASUREMENTS

def dc_line(low_input, low_held, high_input, high_held):
    """Gain and offset of the held differential from two DC levels."""
    if high_input == low_input:
        raise ValueError("a DC line needs two different inputs")
    gain = (high_held - low_held) / (high_input - low_input)
    if gain <= 0:
        raise ValueError("the held differential does not rise with the input")
    return gain, low_held - gain * low_input


def quadrature_attenuation_db(amplitude, gain, offset, cosine_held, sine_held):
    """Lowest attenuation over the frames of one quadrature pair, relative to DC.

    For a linear filter the output at any input phase is a mix of the two
    runs, so sqrt(c^2 + s^2) is the largest output that any phase gives.
    """
    cosine = np.asarray(cosine_held, dtype=float) - offset
    sine = np.asarray(sine_held, dtype=float) - offset
    if len(cosine) == 0 or len(cosine) != len(sine):
        raise ValueError("a quadrature pair needs frames of equal count")
    if amplitude <= 0 or gain <= 0:
        raise ValueError("amplitude and DC gain must be positive")
    envelope = np.max(np.hypot(cosine, sine))
    return float(20 * np.log10(gain * amplitude / envelope))


def worst_attenuation(figures):
    """Lowest of (frequency, attenuation_db) pairs, with its frequency."""
    if len(figures) == 0:
        raise ValueError("no attenuation to judge")
    return min(figures, key=lambda pair: pair[1])


def sndr_db(codes, cycles):
    """SNDR of a coherently sampled tone in `cycles` periods over the record, no window."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 16:
        raise ValueError("an SNDR needs at least 16 codes")
    if not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1:
        raise ValueError("the tone must be coherent with an odd cycle count prime to the record")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    noise = spectrum[1:].sum() - signal
    if noise <= 0:
        raise ValueError("no noise left beside the tone")
    return float(10 * np.log10(signal / noise))


def held_by_cdac(held, start):
    """Held values from `start` on, split by CDAC."""
    return {cdac: np.array([value for at, name, value in held if at >= start and name == cdac])
            for cdac in "AB"}


# BLOCK SIMULATIONS

def half_ports():
    """Port names of cdac_half and its body, read from spice/cdac_half.spice."""
    with open(os.path.join(ROOT, "spice/cdac_half.spice")) as handle:
        lines = [line.rstrip("\n") for line in handle]
    ports, body, header = [], [], True
    for line in lines:
        stripped = line.strip()
        if header:
            if stripped.lower().startswith(".subckt"):
                ports += stripped.split()[2:]
                continue
            if stripped.startswith("+"):
                ports += stripped[1:].split()
                continue
            header = False
        if stripped.lower().startswith(".ends"):
            break
        if stripped and not stripped.startswith("*"):
            body.append(stripped)
    if not ports or not body:
        raise ModelError("spice/cdac_half.spice has no subcircuit body")
    return ports, body


def flat_half(nets):
    """cdac_half at the top level, so every bottom node (as0 ... bs15c) can be driven or probed.

    nets maps a port to a deck net. A gate port that it leaves out is held off.
    """
    ports, body = half_ports()
    mapping = {}
    for port in ports:
        name = port.upper()
        if name in nets:
            mapping[name] = nets[name]
        elif "_GB" in name or "DP" in name:
            mapping[name] = "hi"
        else:
            mapping[name] = "lo"
    for name in ("IN", "CMP", "TA", "TB", "CHB", "VREF", "VDD", "VSS"):
        if name not in nets:
            raise ModelError(f"no net for {name}")
    lines = []
    for line in body:
        fields = line.split()
        lines.append(" ".join([fields[0]] + [mapping.get(field.upper(), field) for field in fields[1:]]))
    return lines


HALF_NETS = {"IN": "inp", "CMP": "cmp", "TA": "ta", "TB": "tb", "CHB": "chb", "VREF": "reference",
             "VDD": "supply", "VSS": "0"}
OMEGA = 2 * math.pi * 100e3
COMPARATOR_BIAS = 0.9                   # comparator common mode, VREF + VREF/2 - VCM
INTEGRATION_DROP = 0.4                  # fall of an integration node that ends integration, V
NOISE_TOP = 1e13                        # kT/C noise integrated to here, far past every pole


def preamble(title, header, netlist, vdd, vref, vcm):
    return [title, f'.include "{header}"', f'.include "{netlist}"',
            f"Vsupply supply 0 {vdd}", f"Vreference reference 0 {vref}",
            f"Vhi hi 0 {vdd}", "Vlo lo 0 0"]


def capacitance_deck(header, netlist, vdd, vref, vcm):
    """Every bottom node, both top plates, CH and the comparator input by AC charge."""
    nets = dict(HALF_NETS, AISO_G="iso_g", AISO_GB="iso_gb")
    lines = preamble("Ourif model parameters: capacitances of one half with its slot cells",
                     header, netlist, vdd, vref, vcm)
    lines += [f"Vinp inp 0 {vcm}", f"Vta ta 0 dc {vref} ac 0", f"Vtb tb 0 dc {vref} ac 0",
              f"Vchb chb 0 dc {vcm} ac 0", "Viso iso_g 0 0", f"Visob iso_gb 0 {vdd}"]
    nodes = [f"{cdac}{name}" for cdac in "ab" for name in NODE_NAMES]
    lines += [f"V{node} {node} 0 dc {vcm} ac 0" for node in nodes]
    lines += flat_half(nets)

    # COMPARATOR INPUT
    # The P half's CMP node, as in ourif_core: StrongARM input in reset, wire load.
    lines += [f"Vcmpn cmpn 0 {COMPARATOR_BIAS}", "Vph2 ph2 0 0",
              "XCOMP cmpn cmp ph2 outp outn supply 0 strongarm", "XWP cmp 0 cparasitic C=8f"]

    control = [".control", "set num_threads=1", "op"]
    # A bank's nodes are joined while it shares, so the coupling between them
    # is read apart from the rest of each node's parasitic.
    for node in nodes:
        index = NODE_NAMES.index(node[1:])
        bank = [f"{node[0]}{name}" for other, name in enumerate(NODE_NAMES)
                if other != index and BANK_OF[other] == BANK_OF[index]]
        inside = " + ".join(f"i(v{other})" for other in bank)
        control += [f"alter v{node} acmag = 1", "ac lin 1 100k 100k",
                    f"let total = -imag(i(v{node}))/{OMEGA:.9g}",
                    f"let top = imag(i(vt{node[0]}))/{OMEGA:.9g}",
                    f"let inside = imag({inside})/{OMEGA:.9g}",
                    f'echo "c_{node}_f = $&top"', f'echo "total_{node}_f = $&total"',
                    f'echo "inside_{node}_f = $&inside"',
                    f"alter v{node} acmag = 0"]
    for source, name in (("vta", "ta"), ("vtb", "tb"), ("vchb", "chb")):
        control += [f"alter {source} acmag = 1", "ac lin 1 100k 100k",
                    f"let total = -imag(i({source}))/{OMEGA:.9g}", f'echo "total_{name}_f = $&total"',
                    f"alter {source} acmag = 0"]
    control += ["alter viso dc = $&v(supply)", "alter visob dc = 0", "alter vta acmag = 1", "ac lin 1 100k 100k",
                f"let total = -imag(i(vta))/{OMEGA:.9g}", 'echo "total_ta_iso_f = $&total"', ".endc"]
    return "\n".join(lines + control + [".end"]) + "\n"


def noise_deck(header, netlist, vdd, vref, vcm):
    """kT/C of sampling and of the history share by .noise, and the StrongARM input noise."""
    nets = dict(HALF_NETS, AS_G0="sample", AS_GB0="sample_b", AS_G1="sample", AS_GB1="sample_b",
                AH_G0="share", AH_GB0="share_b", ATOP_GB="lo")
    lines = preamble("Ourif model parameters: kT/C and comparator noise by .noise", header, netlist, vdd, vref, vcm)
    lines += [f"Vsource source 0 dc {vcm} ac 1", "Rsource source inp 1k", f"Vcmp cmp 0 {COMPARATOR_BIAS}",
              f"Vsample sample 0 {vdd}", "Vsampleb sample_b 0 0", "Vshare share 0 0", f"Vshareb share_b 0 {vdd}"]
    lines += flat_half(nets)

    # INPUT PAIR AT THE EVALUATION BIAS
    # The StrongARM's pair and tail with CLK high and the drains held just below
    # VDD. Two noiseless transresistors read the differential drain current.
    lines += [f"Vpos pos 0 dc {COMPARATOR_BIAS} ac 1", f"Vneg neg 0 {COMPARATOR_BIAS}",
              f"Vdrainp drainp 0 {vdd - INTEGRATION_DROP / 2}", f"Vdrainn drainn 0 {vdd - INTEGRATION_DROP / 2}",
              "XM1 drainp pos tail 0 sg13_lv_nmos w=48.0u l=0.5u ng=24 m=1",
              "XM2 drainn neg tail 0 sg13_lv_nmos w=48.0u l=0.5u ng=24 m=1",
              "XMT tail supply 0 0 sg13_lv_nmos w=1.0u l=0.2u ng=2 m=1",
              "Hpos sense middle Vdrainp 1", "Hneg middle 0 Vdrainn -1"]

    # INTEGRATION TIME
    # The StrongARM alone on a 1 mV input, clocked with 100 ps edges.
    lines += [f"Vtp tp 0 {COMPARATOR_BIAS + 0.5e-3}", f"Vtn tn 0 {COMPARATOR_BIAS - 0.5e-3}",
              f"Vclock clock 0 pulse(0 {vdd} 1n 100p 100p 4n 10n)",
              "XSA tp tn clock saoutp saoutn supply 0 strongarm"]

    control = [".control", "set num_threads=1", "set sqrnoise",
               "tran 5p 4n",
               f"meas tran clock_rise when v(clock)={vdd / 2} rise=1",
               f"meas tran drop when v(xsa.xn)={vdd - INTEGRATION_DROP} fall=1",
               "let integration = drop - clock_rise", 'echo "integration_s = $&integration"',
               f"noise v(as0) vsource dec 20 1e3 {NOISE_TOP:.3g}",
               "let sigma = sqrt(onoise_total)", 'echo "ktc_sample_v = $&sigma"',
               f"alter vsample dc = 0", f"alter vsampleb dc = {vdd}", f"alter vshare dc = {vdd}",
               "alter vshareb dc = 0",
               f"noise v(chb) vsource dec 20 1e3 {NOISE_TOP:.3g}",
               "let sigma = sqrt(onoise_total)", 'echo "ktc_share_history_v = $&sigma"',
               f"noise v(as0) vsource dec 20 1e3 {NOISE_TOP:.3g}",
               "let sigma = sqrt(onoise_total)", 'echo "ktc_share_node_v = $&sigma"',
               "noise v(sense) vpos dec 20 1e3 1e12",
               "setplot noise7",
               "wrdata comparator_noise.txt inoise_spectrum",
               ".endc"]
    return "\n".join(lines + control + [".end"]) + "\n"


def share_deck(header, netlist, vdd, vref, vcm):
    """Share residual and share-gate charge of bank A0 into CH at two levels, and the PH1D delay."""
    nets = dict(HALF_NETS, AS_G0="sg", AS_G1="sg", AS_G2="sg", AS_G3="sg", AS_GB0="sgb", AS_GB1="sgb",
                AS_GB2="sgb", AS_GB3="sgb", AH_G0="hg", AH_GB0="hgb", ATOP_GB="lo", BTOP_GB="lo")
    lines = preamble("Ourif model parameters: share of bank A0 into CH and the PH1D delay",
                     header, netlist, vdd, vref, vcm)
    lines += [f'.include "{os.path.join(ROOT, "benches/frontend.spice")}"', f"Vcmp cmp 0 {COMPARATOR_BIAS}"]

    # SHARE
    # CH takes 0.35 V through the share gate until 2 ns, the bank samples 1.1 V
    # until 25 ns and shares from 27 ns to 58 ns, ending near 0.6 V where the
    # share gate is weakest. The bank then samples 1.1 V again from 62 ns to
    # 85 ns and shares from 87 ns to 118 ns, ending near 0.77 V, so the
    # share-gate charge is read at two levels.
    lines += [f"Vsg sg 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 61.9n 0 62n {vdd} 85n {vdd} 85.1n 0)",
              f"Vsgb sgb 0 pwl(0 0 25n 0 25.1n {vdd} 61.9n {vdd} 62n 0 85n 0 85.1n {vdd})",
              f"Vhg hg 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 27n 0 27.1n {vdd} 58n {vdd} 58.1n 0"
              f" 87n 0 87.1n {vdd} 118n {vdd} 118.1n 0)",
              f"Vhgb hgb 0 pwl(0 0 2n 0 2.1n {vdd} 27n {vdd} 27.1n 0 58n 0 58.1n {vdd}"
              f" 87n {vdd} 87.1n 0 118n 0 118.1n {vdd})",
              "Vin source 0 pwl(0 0.35 3n 0.35 3.1n 1.1)", "Rin source inp 1k"]
    lines += flat_half(nets)

    # PH1D DELAY
    lines += [f"Vck ck_source 0 pulse(0 {vdd} 10n 100p 100p 6.15n 12.5n)", "Rck ck_source ck 50",
              "XCLK ck supply ph2 supply 0 frontend_clock"]

    lines += [".option method=gear reltol=1e-4",
              ".control", "set num_threads=1", "tran 0.1n 124n 0 0.5n",
              "meas tran bank_before find v(as0) at=26.5n", "meas tran history_before find v(chb) at=26.5n",
              "meas tran bank_end find v(as0) at=58n", "meas tran history_end find v(chb) at=58n",
              "meas tran bank_after find v(as0) at=61n", "meas tran history_after find v(chb) at=61n",
              "meas tran bank_before2 find v(as0) at=86.5n", "meas tran history_before2 find v(chb) at=86.5n",
              "meas tran bank_end2 find v(as0) at=118n", "meas tran history_end2 find v(chb) at=118n",
              "meas tran bank_after2 find v(as0) at=121n", "meas tran history_after2 find v(chb) at=121n",
              f"meas tran delay_fall trig v(ck) val={vdd / 2} fall=2 targ v(xclk.ph1d) val={vdd / 2} fall=2",
              f"meas tran delay_rise trig v(ck) val={vdd / 2} rise=2 targ v(xclk.ph1d) val={vdd / 2} rise=2",
              "let residual = abs((bank_end - history_end)/(bank_before - history_before))",
              "let history_step = history_after - history_end", "let bank_step = bank_after - bank_end",
              "let history_step2 = history_after2 - history_end2", "let bank_step2 = bank_after2 - bank_end2",
              'echo "share_residual = $&residual"', 'echo "history_step_v = $&history_step"',
              'echo "bank_step_v = $&bank_step"', 'echo "share_level_v = $&history_end"',
              'echo "history_step2_v = $&history_step2"', 'echo "bank_step2_v = $&bank_step2"',
              'echo "share_level2_v = $&history_end2"',
              'echo "d_s = $&delay_fall"', 'echo "d_rise_s = $&delay_rise"',
              ".endc"]
    return "\n".join(lines + [".end"]) + "\n"


SAMPLE_LEVELS = (0.2, 0.6, 1.0)         # input levels of the sampling-gate deck, V
SAMPLE_PERIOD = 40e-9
SAMPLE_CLOCK_HIGH = 17.7e-9             # CLK falls at 18.3 ns, so PH1D falls near 20 ns


def sample_deck(header, netlist, vdd, vref, vcm):
    """Held level of a 4-unit node after its sampling gate opens, at three input levels."""
    nets = dict(HALF_NETS, AS_G0="sg", AS_GB0="sgb", AS_G1="join", AS_GB1="join_b", ADPH1="park_b",
                ATOP_GB="lo")
    lines = preamble("Ourif model parameters: charge of the sampling gate on a 4-unit node",
                     header, netlist, vdd, vref, vcm)
    lines += [f'.include "{os.path.join(ROOT, "benches/frontend.spice")}"', f"Vcmp cmp 0 {COMPARATOR_BIAS}",
              "Vtb tb 0 0", "Vchb chb 0 0"]

    # Slot 0 of A tracks each level from the PH1D rise and opens at the PH1D
    # fall near 20 ns, with the top plate held at VREF. Its gates come from a
    # phase gate on PH1D of the non-overlap cell, with the other half's slot
    # cell as the rest of their load. Ideal edges read about 0.1% less gain,
    # because GB leads G by some tens of ps and the PMOS no longer cancels the
    # NMOS charge. Slot 1, parked at VREF, joins 6.25 ns before that edge as in
    # the frame, so its kick on the top plate is part of what the node holds.
    def edges(pairs):
        return " ".join(f"{at:.4g} {level:.4g}" for at, level in pairs)

    join, park, source = [(0.0, 0.0)], [(0.0, 1.0)], [(0.0, SAMPLE_LEVELS[0])]
    for index, level in enumerate(SAMPLE_LEVELS):
        start = index * SAMPLE_PERIOD
        park += [(start + 0.9e-9, 1), (start + 1e-9, 0), (start + 3e-9, 0), (start + 3.1e-9, 1)]
        join += [(start + 13.65e-9, 0), (start + 13.75e-9, 1), (start + 30e-9, 1), (start + 30.1e-9, 0)]
        source += [(start + 0.4e-9, source[-1][1]), (start + 0.5e-9, level)]
    lines += [f"Vck ck_source 0 pulse(0 {vdd} 0.5n 100p 100p {SAMPLE_CLOCK_HIGH:.4g} {SAMPLE_PERIOD:.4g})",
              "Rck ck_source ck 50",
              "XNO ck ph1d ph2 supply 0 lo lo nonoverlap", "XPH ph1d 0 cparasitic C=1.1p",
              "XGATE supply lo ph1d sg sgb supply 0 phase_gate",
              f"Vother other 0 {vcm}", "XOTHER other other other sg sgb lo hi hi lo reference supply 0 slot_cell_4u",
              f"Vjoin join 0 pwl({edges((at, vdd * on) for at, on in join)})",
              f"Vjoinb join_b 0 pwl({edges((at, vdd * (1 - on)) for at, on in join)})",
              f"Vpark park_b 0 pwl({edges((at, vdd * on) for at, on in park)})",
              f"Vin source 0 pwl({edges(source)})", "Rin source inp 1k"]
    lines += flat_half(nets)
    lines += [".option method=gear reltol=1e-4", ".control", "set num_threads=1",
              f"tran 0.1n {len(SAMPLE_LEVELS) * SAMPLE_PERIOD:.4g} 0 0.2n"]
    for index in range(len(SAMPLE_LEVELS)):
        lines += [f"meas tran held{index} find v(as0) at={index * SAMPLE_PERIOD + 26e-9:.4g}",
                  f'echo "sample_held{index}_v = $&held{index}"']
    lines += [".endc"]
    return "\n".join(lines + [".end"]) + "\n"


# DECK RUNS

FATAL_LINE = ("error", "simulation(s) aborted", "timestep too small", "interrupted due to error")


def start_deck(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = open(os.path.join(folder, f"{name}.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish_deck(folder, name, started):
    process, log = started
    process.wait()
    log.close()
    with open(os.path.join(folder, f"{name}.log")) as handle:
        text = handle.read()
    if process.returncode != 0:
        raise ModelError(f"{name}.sp: ngspice exited with {process.returncode}")
    for line in text.splitlines():
        if any(word in line.lower() for word in FATAL_LINE) and "gmin" not in line.lower():
            raise ModelError(f"{name}.sp: {line.strip()}")
    return parse_figures(text, f"{name}.sp")


def parse_figures(text, source):
    figures = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            try:
                value = float(fields[2])
            except ValueError as error:
                raise ModelError(f"{source}: '{line.strip()}' is not a number") from error
            if not math.isfinite(value):
                raise ModelError(f"{source}: {fields[0]} is {fields[2]}")
            figures[fields[0].lower()] = value
    return figures


def need(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{source} printed no {', '.join(missing)}")


def comparator_noise(spectrum_path, integration):
    """Input noise of the pair, estimated as its spectrum through the integration window.

    A white noise voltage averaged over T has the variance S/(2T), the
    integral of S sinc^2(f T). The window is applied to the whole spectrum.
    """
    data = np.loadtxt(spectrum_path)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 10:
        raise ModelError(f"{spectrum_path} holds no noise spectrum")
    frequency, density = data[:, 0], data[:, 1]
    if integration <= 0:
        raise ModelError("the integration time is not positive")
    window = np.sinc(frequency * integration) ** 2
    return float(math.sqrt(np.trapezoid(density * window, frequency)))


def unit_area(netlist):
    """Area of the CDAC units of the extracted array, um^2."""
    with open(netlist) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 6 and fields[-3] == "cap_cmim" and fields[1].upper() == "TA":
                sizes = dict(field.split("=") for field in fields[-2:])
                return float(sizes["l"].rstrip("u")) * float(sizes["w"].rstrip("u"))
    raise ModelError(f"{netlist} holds no cap_cmim unit on TA")


def frontend_offset(folder, header, netlist, vdd, vref, vcm):
    # Without mismatch the SR latch sits exactly balanced, where the operating
    # point fails at ss_cold, so it is given a starting state.
    text = frontend.compose(ROOT, header, netlist, vdd, vref, vcm)
    if not text.endswith(".end\n"):
        raise ModelError("the front-end deck does not end with .end")
    text = text[:-len(".end\n")] + f".nodeset v(dec)=0 v(decb)={vdd}\n.end\n"
    deck = os.path.join(folder, "frontend.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    spice = Ngspice(deck, folder, os.path.join(folder, "frontend.log"))
    bench = frontend.Frontend(spice, vdd)
    try:
        low, high = frontend.search(bench.decide)
    except (SpiceError, frontend.DecisionError) as error:
        raise ModelError(f"front-end bisection: {error}") from error
    finally:
        spice.close()
    lsb = lsb_volts(vref)
    attenuation = (bench.inputs[high] - bench.inputs[low]) / ((high - low) * lsb)
    return 0.5 * (low + high) * lsb * attenuation, attenuation


def corner_parameters(folder):
    """Model parameters from block simulations at the corner of the environment."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
        vcm = float(os.environ["SIGNOFF_VCM"])
    except KeyError as error:
        raise ModelError(f"missing environment variable {error}") from error
    os.makedirs(folder, exist_ok=True)

    # Two ngspice runs at a time
    capacitance = start_deck(folder, "capacitance", capacitance_deck(header, netlist, vdd, vref, vcm))
    noise = start_deck(folder, "noise", noise_deck(header, netlist, vdd, vref, vcm))
    caps = finish_deck(folder, "capacitance", capacitance)
    share = start_deck(folder, "share", share_deck(header, netlist, vdd, vref, vcm))
    noises = finish_deck(folder, "noise", noise)
    sample = start_deck(folder, "sample", sample_deck(header, netlist, vdd, vref, vcm))
    offset, attenuation = frontend_offset(folder, header, netlist, vdd, vref, vcm)
    shares = finish_deck(folder, "share", share)
    samples = finish_deck(folder, "sample", sample)

    nodes = [f"{cdac}{name}" for cdac in "ab" for name in NODE_NAMES]
    need(caps, [f"{kind}_{node}_f" for kind in ("c", "total", "inside") for node in nodes]
         + ["total_ta_f", "total_tb_f", "total_chb_f", "total_ta_iso_f"], "capacitance.sp")
    need(noises, ["integration_s", "ktc_sample_v", "ktc_share_history_v", "ktc_share_node_v"], "noise.sp")
    need(shares, ["share_residual", "history_step_v", "bank_step_v", "share_level_v", "history_step2_v",
                  "bank_step2_v", "share_level2_v", "d_s", "bank_before", "history_before", "history_end",
                  "bank_before2", "history_before2", "history_end2"], "share.sp")
    need(samples, [f"sample_held{index}_v" for index in range(len(SAMPLE_LEVELS))], "sample.sp")

    parameters = {"d_s": shares["d_s"], "select_delay_s": SELECT_DELAY, "vref_v": vref, "vcm_v": vcm,
                  "c_history_f": caps["total_chb_f"],
                  "c_comparator_f": caps["total_ta_iso_f"] - caps["total_ta_f"],
                  "share_residual": shares["share_residual"],
                  "offset_v": offset, "attenuation": attenuation,
                  "ktc": 1, "mismatch": 1, "unit_area_um2": unit_area(netlist),
                  "integration_s": noises["integration_s"]}
    for cdac in "ab":
        coupled = 0.0
        for index, name in enumerate(NODE_NAMES):
            node = f"{cdac}{name}"
            parameters[f"c_{cdac}{index}_f"] = caps[f"c_{node}_f"]
            parameters[f"cp_{cdac}{index}_f"] = caps[f"total_{node}_f"] - caps[f"c_{node}_f"] - caps[f"inside_{node}_f"]
            coupled += caps[f"c_{node}_f"]
        parameters[f"ct_{cdac}_f"] = caps[f"total_t{cdac}_f"] - coupled
    node_cap = parameters["c_a0_f"] + parameters["cp_a0_f"]
    history_charge = [parameters["c_history_f"] * shares[name] / 4 for name in ("history_step_v", "history_step2_v")]
    node_charge = [node_cap * shares[name] for name in ("bank_step_v", "bank_step2_v")]
    levels = [shares["share_level_v"] - vcm, shares["share_level2_v"] - vcm]
    (parameters["share_charge_history_slope_c"], parameters["share_charge_history_c"]), \
        (parameters["share_charge_node_slope_c"], parameters["share_charge_node_c"]) = \
        charge_line(levels, history_charge), charge_line(levels, node_charge)
    bank_cap = sum(parameters[f"c_a{index}_f"] + parameters[f"cp_a{index}_f"]
                   for index in range(NODES) if BANK_OF[index] == 0)
    parameters["share_lent_slope_c"], parameters["share_lent_c"] = lent_line(
        parameters["c_history_f"], bank_cap,
        [(shares["history_before"], shares["bank_before"], shares["history_end"]),
         (shares["history_before2"], shares["bank_before2"], shares["history_end2"])], vcm)
    parameters["sample_gain"], parameters["sample_offset_v"] = sampling_line(
        SAMPLE_LEVELS, [samples[f"sample_held{index}_v"] for index in range(len(SAMPLE_LEVELS))], vcm)
    parameters["ktc_sample_v"] = noises["ktc_sample_v"]
    parameters["ktc_share_history_v"] = noises["ktc_share_history_v"]
    parameters["ktc_share_node_v"] = noises["ktc_share_node_v"]
    parameters["comparator_noise_v"] = comparator_noise(os.path.join(folder, "comparator_noise.txt"),
                                                        noises["integration_s"])
    bad = [name for name, value in parameters.items() if not math.isfinite(value)]
    if bad or any(parameters[f"cp_{cdac}{index}_f"] < 0 for cdac in "ab" for index in range(NODES)):
        raise ModelError(f"unphysical model parameters: {', '.join(bad) or 'negative node parasitic'}")
    write_parameters(parameters, os.path.join(folder, "params.txt"))
    return parameters


def charge_line(levels, charges):
    """Slope (C/V) and value at the common mode of a charge read at two share levels."""
    if abs(levels[1] - levels[0]) < 0.05:
        raise ModelError("the two share levels are too close for a slope")
    slope = (charges[1] - charges[0]) / (levels[1] - levels[0])
    return slope, charges[0] - slope * levels[0]


def lent_line(history_cap, bank_cap, shares, vcm, gates=4):
    """Charge per share gate that the shared net gives up while the gates are on, as a charge line.

    shares holds (CH before, bank before, level at the end) of each share. The
    level that the capacitances alone would give, less the level read, is
    that charge over the net's capacitance.
    """
    if history_cap <= 0 or bank_cap <= 0:
        raise ModelError("the share needs positive capacitances")
    net = history_cap + bank_cap
    levels, charges = [], []
    for history, bank, end in shares:
        shared = (history_cap * history + bank_cap * bank) / net
        levels.append(end - vcm)
        charges.append(net * (shared - end) / gates)
    return charge_line(levels, charges)


def sampling_line(inputs, held, vcm):
    """Gain term and offset at the common mode of the level that a node holds after its gate opens."""
    inputs = np.asarray(inputs, dtype=float)
    held = np.asarray(held, dtype=float)
    if len(inputs) != len(held) or len(inputs) < 2 or np.ptp(inputs) == 0:
        raise ModelError("the sampling gate needs held levels at two inputs or more")
    slope, intercept = np.polyfit(inputs - vcm, held - inputs, 1)
    return float(slope), float(intercept)


def bank_ratios(parameters):
    """C_H,total / C_bank,total of every bank of both CDACs."""
    ratios = []
    for cdac in "ab":
        for bank in range(4):
            total = sum(parameters[f"c_{cdac}{index}_f"] + parameters[f"cp_{cdac}{index}_f"]
                        for index in range(NODES) if BANK_OF[index] == bank)
            ratios.append(parameters["c_history_f"] / total)
    return ratios


# MODEL FIGURES

SEEDS = (1, 2, 3, 4, 5)                 # mismatch draws of the attenuation rows
AMPLITUDE = 0.9                         # differential tone and DC level, V
SETTLE_FRAMES = 8                       # CH settles to about 1e-4 of a step
TONE_FRAMES = 16
BANDS = {"atten_4_6_db": (4e6, 6e6), "atten_9_11_db": (9e6, 11e6)}
BAND_STEP = 0.1e6
SNDR_CODES = 512
SNDR_CYCLES = 53                        # prime, so every code lands on its own phase
SNDR_AMPLITUDE = 0.95                   # -0.45 dBFS


def held_frames(parameters, signal, folder, name, seed, frames=TONE_FRAMES):
    points, _ = sampled_stimulus(signal, parameters["d_s"], frames)
    _, held = run(parameters, points, folder, seed, name=name)
    split = held_by_cdac(held, SETTLE_FRAMES * FRAME)
    if min(len(values) for values in split.values()) < 2:
        raise ModelError(f"model run {name} held too few settled conversions")
    return split


def dc_lines(parameters, folder, seed):
    """DC gain and offset of each CDAC's held differential, from -AMPLITUDE and +AMPLITUDE."""
    low = held_frames(parameters, lambda t: -AMPLITUDE, folder, f"dc_low_{seed}", seed)
    high = held_frames(parameters, lambda t: AMPLITUDE, folder, f"dc_high_{seed}", seed)
    return {cdac: dc_line(-AMPLITUDE, low[cdac].mean(), AMPLITUDE, high[cdac].mean()) for cdac in "AB"}


def tone_attenuation_db(parameters, frequency, lines, folder, seed):
    """Attenuation of each CDAC at the worst input phase, from a quadrature pair of tones."""
    cosine = held_frames(parameters, lambda t: AMPLITUDE * math.cos(2 * math.pi * frequency * t),
                         folder, "cosine", seed)
    sine = held_frames(parameters, lambda t: AMPLITUDE * math.sin(2 * math.pi * frequency * t),
                       folder, "sine", seed)
    return {cdac: quadrature_attenuation_db(AMPLITUDE, *lines[cdac], cosine[cdac], sine[cdac])
            for cdac in "AB"}


def attenuation_figures(parameters, folder):
    """Worst attenuation in each band over the seeds, on the held differential before quantisation.

    A 7-bit code cannot resolve 33 dB, so the bands are judged on the
    comparator input at compare 1, which the SAR then digitises.
    """
    quiet = dict(parameters, ktc=0)
    worst = {}
    for seed in SEEDS:
        lines = dc_lines(quiet, folder, seed)
        for figure, (start, stop) in BANDS.items():
            results = []
            for frequency in np.arange(start, stop + BAND_STEP / 2, BAND_STEP):
                results += [(frequency, value) for value in
                            tone_attenuation_db(quiet, frequency, lines, folder, seed).values()]
            found = worst_attenuation(results)
            if figure not in worst or found[1] < worst[figure][1]:
                worst[figure] = found
    return worst, lines


def ktc_at_output(parameters, folder, lines):
    """kT/C noise accumulated through the IIR, input-referred, from the held differential."""
    quiet = held_frames(dict(parameters, ktc=0), lambda t: 0.0, folder, "ktc_off", 1, frames=40)
    noisy = held_frames(dict(parameters, ktc=1), lambda t: 0.0, folder, "ktc_on", 1, frames=40)
    spread = [(noisy[cdac] - quiet[cdac]) / lines[cdac][0] for cdac in "AB"]
    return float(np.sqrt(np.mean(np.concatenate(spread) ** 2)))


def sndr_figure(parameters, folder):
    """Test-mode SNDR of a coherently sampled near-full-scale tone, codes of both CDACs in time order."""
    frequency = SNDR_CYCLES / (SNDR_CODES * FRAME)
    frames = SNDR_CODES + 3
    points, _ = sampled_stimulus(lambda t: SNDR_AMPLITUDE * math.sin(2 * math.pi * frequency * t),
                                 parameters["d_s"], frames, test=True)
    codes = run(parameters, points, folder, seed=1, name="sndr")[0]
    record = [code for at, code, valid, cdac in codes if at > CODE_EDGE + 1.5 * FRAME][:SNDR_CODES]
    if len(record) < SNDR_CODES:
        raise ModelError(f"the SNDR run gave {len(record)} codes, not {SNDR_CODES}")
    return sndr_db(record, SNDR_CYCLES), frequency


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("missing environment variable SIGNOFF_DIR")
    started = time.process_time()
    try:
        parameters = corner_parameters(folder)
        block_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        block_cpu = block_cpu.ru_utime + block_cpu.ru_stime
        lsb = lsb_volts(parameters["vref_v"])

        # BLOCK FIGURES
        report("d_ns", 1e9 * parameters["d_s"])
        report("unit_cap_ff", 1e15 * np.mean([parameters[f"c_a{index}_f"] / UNITS[index] for index in range(NODES)]))
        report("node_parasitic_min_ff", 1e15 * min(parameters[f"cp_{c}{i}_f"] for c in "ab" for i in range(NODES)))
        report("node_parasitic_max_ff", 1e15 * max(parameters[f"cp_{c}{i}_f"] for c in "ab" for i in range(NODES)))
        report("history_cap_ff", 1e15 * parameters["c_history_f"])
        report("top_parasitic_a_ff", 1e15 * parameters["ct_a_f"])
        report("top_parasitic_b_ff", 1e15 * parameters["ct_b_f"])
        report("comparator_cap_ff", 1e15 * parameters["c_comparator_f"])
        ratios = bank_ratios(parameters)
        report("extracted_ratio_min", min(ratios))
        report("extracted_ratio_max", max(ratios))
        report("share_residual", parameters["share_residual"])
        report("share_charge_history_fc", 1e15 * parameters["share_charge_history_c"])
        report("share_charge_history_slope_fc_per_v", 1e15 * parameters["share_charge_history_slope_c"])
        report("share_lent_fc", 1e15 * parameters["share_lent_c"])
        report("share_lent_slope_fc_per_v", 1e15 * parameters["share_lent_slope_c"])
        report("sample_gain_pct", 100 * parameters["sample_gain"])
        report("sample_offset_mv", 1e3 * parameters["sample_offset_v"])
        report("offset_mv", 1e3 * parameters["offset_v"])
        report("offset_lsb", parameters["offset_v"] / (parameters["attenuation"] * lsb))
        report("comparator_noise_uv_estimate", 1e6 * parameters["comparator_noise_v"])
        report("ktc_sample_uv_estimate", 1e6 * parameters["ktc_sample_v"])
        report("ktc_share_history_uv_estimate", 1e6 * parameters["ktc_share_history_v"])
        report("block_cpu_s", block_cpu)

        # MODEL FIGURES
        model_started = time.time()
        worst, lines = attenuation_figures(parameters, os.path.join(folder, "runs"))
        report("ktc_output_uv_estimate", 1e6 * ktc_at_output(parameters, os.path.join(folder, "runs"), lines))
        report("dc_gain_a", lines["A"][0])
        report("dc_gain_b", lines["B"][0])
        sndr, frequency = sndr_figure(parameters, os.path.join(folder, "runs"))
        for figure, (frequency_worst, value) in sorted(worst.items()):
            report(figure.replace("_db", "_at_mhz"), 1e-6 * frequency_worst)
            report(figure, value)
        report("sndr_tone_khz", 1e-3 * frequency)
        report("sndr_db", sndr)
        report("model_wall_s", time.time() - model_started)
    except (ModelError, ValueError, OSError) as error:
        raise SystemExit(f"model bench: {error}") from error


if __name__ == "__main__":
    main()
