"""Deck fragments and steps shared by the filter's benches"""
import os

import numpy as np

from tools import measure

F_CENTRE = 2.0e6
RESET_CODE = 6
SEARCH_TEMP = 27.0
SEARCH_VDD = 1.8
# linear sweep over every centre frequency the trim range can give
SWEEP = "ac lin 301 0.2meg 4.7meg"


def bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} out of 0..15")
    return [(code >> k) & 1 for k in range(4)]


def pins(code, tm="0", en="{vdd}", supply="{vdd}", trims=None, tm_node=None):
    """Supply, control pins through 1 kOhm, the filter and its loads.

    tm, en and supply are source values; trims, if given, are the four trim pins'
    source values in place of the code's static levels. tm_node, if given, is a
    node of the deck that drives the tm pin's 1 kOhm in place of the tm source.
    """
    if trims is None:
        trims = [f"{{vdd*{bit}}}" for bit in bits(code)]
    lines = [f"Vdd vdd 0 {supply}"]
    for k, source in enumerate(trims):
        lines += [f"Vtrim{k} trim{k}_s 0 {source}", f"Rtrim{k} trim{k}_s trim{k} 1k"]
    tm_lines = [f"Vtm tm_s 0 {tm}", "Rtm tm_s tm 1k"] if tm_node is None else [f"Rtm {tm_node} tm 1k"]
    lines += [f"Ven en_s 0 {en}", "Ren en_s en 1k",
              *tm_lines,
              "Xdut inip inin inqp inqn outip outin outqp outqn vcm en tm trim0 trim1 trim2 trim3 vdd 0 cbpf",
              "* next stage: 1 pF a pin",
              "Cloadip outip 0 1p", "Cloadin outin 0 1p", "Cloadqp outqp 0 1p", "Cloadqn outqn 0 1p",
              "* driving stage follows the vcm pin",
              "Ecm cmx 0 vcm 0 1"]
    return "\n".join(lines)


def ac_inputs(noiseless=False):
    """Input pins fed from v(vcm) through 1 kOhm by AC sources set in .control"""
    extra = " noisy=0" if noiseless else ""
    lines = []
    for pin in ("ip", "in", "qp", "qn"):
        lines += [f"Vs{pin} s{pin} cmx dc 0 ac 0", f"Rs{pin} s{pin} in{pin} 1k{extra}"]
    return "\n".join(lines)


def quadrature(sign, i_on=True, q_on=True):
    """alter lines for I = 1, Q = -j (sign +1, the wanted side) or Q = +j (sign -1)"""
    q_phase = -90 * sign
    settings = [("ip", 0.5 * i_on, 0), ("in", 0.5 * i_on, 180),
                ("qp", 0.5 * q_on, q_phase), ("qn", 0.5 * q_on, q_phase + 180)]
    lines = []
    for pin, mag, phase in settings:
        lines += [f"alter @vs{pin}[acmag] = {mag}", f"alter @vs{pin}[acphase] = {phase}"]
    return "\n".join(lines)


def pair_gains(sweep):
    """Control steps that write the I output's gain from the I pair alone (gain_i.txt)
    and from the Q pair alone (gain_q.txt), which refer noise to one input pin"""
    steps = []
    for name, drive in (("gain_i", quadrature(+1, q_on=False)), ("gain_q", quadrature(+1, i_on=False))):
        steps += [drive, f"ac {sweep}", "let gain = v(outip) - v(outin)", f"wrdata {name}.txt gain"]
    return "\n".join(steps)


OUTPUTS = """let outi = v(outip) - v(outin)
let outq = v(outqp) - v(outqn)"""


def control(*steps):
    """A .control block of one thread that writes named columns"""
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      *steps, ".endc"])


def temperature_probe():
    """A bench resistor whose instance temperature the deck prints"""
    return "Rtemp tprobe 0 1k\nItemp 0 tprobe 0"


def f0_deck(code, name):
    """Quadrature response at the I output, written to NAME.txt"""
    # the conditions come from the instances after the sweep: an op of its own would
    # solve the operating point twice
    steps = f"""{quadrature(+1)}
{SWEEP}
let outi = v(outip) - v(outin)
wrdata {name}.txt outi
let temp_now = @rtemp[temp]
let vdd_now = @vdd[dc]
echo "search_temp_c = $&temp_now"
echo "search_vdd_v = $&vdd_now"
"""
    return f"""{pins(code)}
{ac_inputs()}
{temperature_probe()}
{control(steps)}"""


def trim_search(session, label="search"):
    """Binary search of the code at 27 C, 1.8 V; returns the code and the log lines"""
    notes = []

    def f0_at(code):
        name = f"{label}_code{code}"
        figures = session.run(name, f0_deck(code, name), temp=SEARCH_TEMP, vdd=SEARCH_VDD)
        if abs(figures.get("search_temp_c", float("nan")) - SEARCH_TEMP) > 1e-6:
            raise measure.MeasureError(
                f"trim search ran at {figures.get('search_temp_c')} C, not {SEARCH_TEMP:g} C")
        data = session.data(f"{name}.txt")
        f0 = measure.centre(data["frequency"], data["outi"])
        notes.append(f"code {code}: f0 {f0 / 1e6:.4f} MHz at {figures['search_temp_c']:g} C")
        print(notes[-1], flush=True)
        return f0

    code, f0, _ = measure.search_code(f0_at, F_CENTRE)
    print(f"search_temp_c = {SEARCH_TEMP:g}")
    return code, f0


def held_code():
    """The trim code given as the run's parameter code (signoff sim --at code=N), or None"""
    given = os.environ.get("SIGNOFF_CODE", "").strip()
    if not given:
        return None
    try:
        value = float(given)
    except ValueError as error:
        raise measure.MeasureError(f"SIGNOFF_CODE = {given!r} is not a trim code") from error
    if not np.isfinite(value) or value != round(value) or not 0 <= value <= 15:
        raise measure.MeasureError(f"SIGNOFF_CODE = {given!r} is not a trim code 0..15")
    return int(round(value))


def trim_code(session, label="search"):
    """Searched code, or the held one; returns (code, prefix of the figure names).

    A held code prints every figure as held_NAME, so that no row of the
    sign-off can take a figure of a run that skipped the search.
    """
    code = held_code()
    if code is None:
        code, _ = trim_search(session, label)
        return code, ""
    print(f"trim code {code} held from the run's parameter code; no search", flush=True)
    return code, "held_"


def percent(f0):
    return 100.0 * (f0 / F_CENTRE - 1.0)


def complex_output(data, prefix):
    """I + jQ from the differential outputs in a wrdata table"""
    return data[f"{prefix}i"] + 1j * data[f"{prefix}q"]


def coherent_window(t_stop, cycles_of, length):
    """Window of the given length ending at t_stop, a whole number of periods of cycles_of"""
    periods = round(length * cycles_of)
    return t_stop - periods / cycles_of, t_stop


def db(x):
    return 20 * np.log10(x)


def tone_inputs(tones):
    """Input pins fed from v(vcm) through 1 kOhm by gated quadrature tones.

    Each tone is (freq, peak differential amplitude, sideband +1 or -1, t_on,
    t_off or None): I = A cos, Q = +-A sin from t_on. A sine source holds its
    value at t = 0 until its delay, so each component starts at zero (a cosine a
    quarter period early) and is stopped by an equal, opposite source a whole
    number of cycles later.
    """
    chains = {pin: [] for pin in ("ip", "in", "qp", "qn")}
    for freq, amp, side, t_on, t_off in tones:
        half = amp / 2
        parts = {"ip": (half, 0.25), "in": (-half, 0.25), "qp": (side * half, 0.0), "qn": (-side * half, 0.0)}
        for pin, (a, lead) in parts.items():
            start = t_on - lead / freq
            if start < 0:
                raise ValueError(f"tone at {freq:g} Hz starts before t = 0")
            chains[pin].append((a, freq, start))
            if t_off is not None:
                cycles = (t_off - t_on) * freq
                if abs(cycles - round(cycles)) > 1e-6:
                    raise ValueError(f"tone at {freq:g} Hz: {cycles:g} cycles on, not a whole number")
                chains[pin].append((-a, freq, start + round(cycles) / freq))
    lines = []
    for pin, parts in chains.items():
        node = "cmx"
        for k, (a, freq, start) in enumerate(parts):
            lines.append(f"Vt{pin}{k} {node} t{pin}{k} SIN(0 {a:.6g} {freq:.9g} {start:.9g} 0 0)")
            node = f"t{pin}{k}"
        lines.append(f"Rs{pin} {node} in{pin} 1k")
    return "\n".join(lines)


def transient_outputs(name, step, stop):
    """Transient to stop with the four outputs written to NAME.txt"""
    return f"""tran {step} {stop} 0 {step}
{OUTPUTS}
wrdata {name}.txt outi outq"""


# channel benches: the whole filter from the supply ramp at the reset code, a
# wanted quadrature tone and then the image tone 10 dB larger
SUPPLY_RAMP = 1e-6
CHANNEL_WANTED = 0.05
CHANNEL_IMAGE = CHANNEL_WANTED * 10 ** (10 / 20)
# a window ends this long before its tone's gate, where I and Q stop a quarter period apart
GATE_GUARD = 1e-6


def ramp_pins(code_switch=None):
    """pins() with supply, en and the reset code rising together from 0 V.

    code_switch, if given, is (t, code): the trim pins step to code at t.
    """
    ramp = f"PWL(0 0 {SUPPLY_RAMP:g} {{vdd}})"
    trims = []
    for k, reset_bit in enumerate(bits(RESET_CODE)):
        source = f"PWL(0 0 {SUPPLY_RAMP:g} {{vdd*{reset_bit}}}"
        if code_switch is not None:
            t_switch, code = code_switch
            source += f" {t_switch:g} {{vdd*{reset_bit}}} {t_switch + 1e-9:g} {{vdd*{bits(code)[k]}}}"
        trims.append(source + ")")
    return pins(RESET_CODE, en=ramp, supply=ramp, trims=trims)


def channel_tones(t_wanted, t_image, t_stop=None):
    """Wanted tone at +F_CENTRE from t_wanted to t_image, then the image tone at
    -F_CENTRE from t_image to t_stop (None: to the end of the run)"""
    return tone_inputs([(F_CENTRE, CHANNEL_WANTED, +1, t_wanted, t_image),
                        (F_CENTRE, CHANNEL_IMAGE, -1, t_image, t_stop)])


def window_before(t_gate, length):
    """Window of the given length that ends GATE_GUARD before a tone's gate"""
    return t_gate - GATE_GUARD - length, t_gate - GATE_GUARD


def channel_irr_db(t, z, wanted_window, image_window):
    """Wanted over image at the output I + jQ, each over its own input, in dB.

    The wanted figure is the +F_CENTRE bin in the wanted tone's window; the image
    figure takes both bins in the image tone's window, its own at -F_CENTRE and
    its mirror at +F_CENTRE.
    """
    if not wanted_window[1] <= image_window[0]:
        raise measure.MeasureError(f"wanted window {wanted_window} does not end before "
                                   f"the image window {image_window}")
    wanted = abs(measure.tone(t, z, F_CENTRE, *wanted_window)) / CHANNEL_WANTED
    mirror = measure.tone(t, z, F_CENTRE, *image_window)
    leak = measure.tone(t, z, -F_CENTRE, *image_window)
    image = (abs(mirror) ** 2 + abs(leak) ** 2) ** 0.5 / CHANNEL_IMAGE
    if not wanted > 0 or not image > 0:
        raise measure.MeasureError(f"channel: wanted {wanted:g} and image {image:g} over their inputs, "
                                   "a tone is missing from the output")
    return float(db(wanted / image))
