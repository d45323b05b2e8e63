#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
import model_deck  # noqa: E402
from decks import compose, lp_mode  # noqa: E402
import model_fit  # noqa: E402
import output_stage  # noqa: E402
import settle  # noqa: E402
import tian  # noqa: E402
import wrdata  # noqa: E402
from wrdata import MeasureError  # noqa: E402

VA = ROOT / "models" / "lufmuxbuf.va"
OSDI = ROOT / "build" / "models" / "lufmuxbuf.osdi"
BENCHES = ROOT / "benches"
DUT_LINE = "Xdut in0 in1 in2 in3 sel0 sel1 sel2 sel3 en lp ibias out vdd 0 lufmuxbuf"
DUT_NODES = DUT_LINE.split()[1:-1]

LOOP_INPUT = 0.8        # V, the middle of the 0.3 to 1.3 V switch
LEAK_INPUTS = (0.3, 1.3)
KICK_INPUTS = (0.3, 0.8, 1.3)  # V, the levels of the kick's quadratic
OFF_CHANNELS = 3        # in the leak bench
BAND = 1e-3             # V, 0.1% of the 1 V input range, for every switch of the set
SLEW_WINDOWS = {"rise": (1.0e-6, 2.5e-6), "fall": (2.5e-6, 4.0e-6)}
REST_WINDOW = (0.9e-6, 1.0e-6)  # s, before the first step of the slew deck
LOAD_SHARES = (-2 / 3, -1 / 3, 1 / 3, 2 / 3)  # DC load current of the second-stage decks, in M6's rest current
SLEW_CORE = "xdut.xcore"  # instance path of the core in decks that hold the top level
LOOP_CORE = "xcore"  # and in the loop decks
MODES = {0: "", 1: "_lp"}  # lp level and the suffix of its follower parameters
METHODS = "(dynamic gmin|true gmin|spice3 gmin|source)"  # ngspice's operating-point fallbacks


# RUNS

def transistor_log(log):
    """The log with the singular-matrix warnings that a stepping method went on to resolve taken out."""
    # The extracted bias resistor is split into rppd segments, and the first operating-point
    # iteration warns on a node between two of them. Dynamic gmin stepping usually resolves it. With
    # the drawn channels it can fail at tt, and true gmin stepping with it, before source stepping
    # converges. A warning inside a stepping attempt belongs to that attempt. Any other warning needs
    # a completed attempt of its own before the next warning or the end of the log, and gmin stepping
    # also completes in runs with no warning, so completions are not counted.
    state = "clear"
    for line in log.splitlines():
        if line.startswith("Warning: singular matrix"):
            if state == "warned":
                break
            if state == "clear":
                state = "warned"
        elif re.search(rf"starting {METHODS} stepping", line, re.IGNORECASE):
            state = "stepping"
        elif re.search(rf"{METHODS} stepping failed", line, re.IGNORECASE):
            state = "warned"
        elif re.search(rf"{METHODS} stepping completed", line, re.IGNORECASE):
            state = "clear"
    if state != "clear":
        raise MeasureError("a singular matrix was not resolved by gmin or source stepping")
    return re.sub(r"^Warning: singular matrix.*$", "", log, flags=re.MULTILINE)


def run(folder, name, deck, model=False):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {path} (exit {result.returncode})")
    model_deck.check_log(log if model else transistor_log(log))
    return log


def echoed(log, name):
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, flags=re.MULTILINE)
    if len(values) != 1:
        raise MeasureError(f"{len(values)} lines print {name}, expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasureError(f"{name} = {values[0]} is not a number")
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


# PARAMETERS FROM THE BLOCKS

def loop_parameters(folder, header, netlist, lp=0):
    run(folder, "stb", compose(BENCHES / "stb.sp", header, netlist, {"vin": LOOP_INPUT, "lp": lp}))
    frequency, gain = tian.loop_gain(str(folder))
    crossover, _ = model_fit.loop_band(frequency, gain)
    fp3 = mirror_pole(folder / "mirror", header, netlist, crossover, lp)
    loop = model_fit.three_pole_loop_fit(frequency, gain, fp3)

    # The nulling resistor's own zero is printed beside the fitted one, and its gm6 and Cc set how
    # the zero moves with M6's current.
    expected = nulling_zero(folder / "zero", header, netlist, lp)
    suffix = MODES[lp]
    print(f"nulling_gm6{suffix}_us = {expected['gm6'] * 1e6:.6g}")
    print(f"nulling_rz{suffix}_ohm = {expected['rz']:.6g}")
    print(f"nulling_cc{suffix}_pf = {expected['cc'] * 1e12:.6g}")
    print(f"nulling_fz{suffix}_mhz = {expected['fz'] * 1e-6:.6g}")
    return {**loop, "nulling": expected}


def netlist_text(netlist):
    try:
        return Path(netlist).read_text()
    except OSError as error:
        raise MeasureError(f"{netlist}: {error.strerror}")


def mirror_deck(header, netlist, lp):
    nets = output_stage.mirror_nets(netlist_text(netlist))
    saved = f"v(fb) v({LOOP_CORE}.{nets['tail']}) v({LOOP_CORE}.{nets['mirror']})"
    deck = compose(BENCHES / "model" / "mirror.sp", header, netlist, {"vin": LOOP_INPUT, "lp": lp},
                   replace={"wrdata mirror.dat v(fb)": f"wrdata mirror.dat {saved}"})
    return deck, saved.split()


def mirror_pole(folder, header, netlist, crossover, lp=0):
    """fp3 from the mirror node's response in the loop, driven at inn."""
    deck, saved = mirror_deck(header, netlist, lp)
    run(folder, "mirror", deck)
    path = str(folder / "mirror.dat")
    columns, data = tian.read_wrdata(path)
    frequency = tian.frequency_column(path, columns, data)
    inn, tail, mirror = (tian.complex_column(path, columns, data, name.lower()) for name in saved)
    return model_fit.mirror_pole(frequency, inn, tail, mirror, crossover)


def zero_deck(header, netlist, lp):
    parts = output_stage.nulling_parts(netlist_text(netlist))
    sums = {"gm6_s": output_stage.operating_vectors(LOOP_CORE, parts["sink"], "gm"),
            "rz_gds_s": output_stage.operating_vectors(LOOP_CORE, parts["resistor"], "gds"),
            "cc_f": output_stage.capacitance_vectors(LOOP_CORE, parts["capacitor"])}
    return compose(BENCHES / "model" / "zero.sp", header, netlist, {"vin": LOOP_INPUT, "lp": lp},
                   replace={f"let {name} = 0": f"let {name} = " + " + ".join(vectors) for name, vectors in sums.items()})


def nulling_zero(folder, header, netlist, lp=0):
    """gm6, Rz and Cc at the loop's operating point, and the zero that they place."""
    log = run(folder, "zero", zero_deck(header, netlist, lp))
    gm6, conductance, cc = (echoed(log, name) for name in ("gm6_s", "rz_gds_s", "cc_f"))
    if conductance <= 0:
        raise MeasureError(f"{folder}: nulling resistor conductance {conductance:g} S is not positive")
    record = {"gm6": gm6, "rz": 1 / conductance, "cc": cc}
    record["fz"] = model_fit.nulling_zero(**record)
    (folder / "zero.json").write_text(json.dumps(record, indent=2) + "\n")
    return record


def m6_fingers(netlist):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasureError(f"{netlist}: {error.strerror}")
    return output_stage.sink_fingers(text)


def slew_deck(header, netlist, lp=0):
    probes = output_stage.current_vectors(SLEW_CORE, m6_fingers(netlist))
    saved = "v(out) v(s0) i(Vload)"
    replace = {f"save {saved}": f"save {saved} {' '.join(probes)}",
               f"wrdata slew.dat {saved}": f"wrdata slew.dat {saved} {' '.join(probes)}"}
    deck = compose(BENCHES / "model" / "slew.sp", header, netlist, {"lp": lp}, replace=replace)
    return deck, ["time", "v(out)", "v(s0)", "i(vload)"] + [probe.lower() for probe in probes]


def slew_parameters(folder, header, netlist, lp=0):
    deck, expected = slew_deck(header, netlist, lp)
    run(folder, "slew", deck)
    names, data = wrdata.read(str(folder / "slew.dat"))
    if names != expected:
        raise MeasureError(f"{folder / 'slew.dat'}: columns are {names}, expected {expected}")
    time, out, delivered = data[:, 0], data[:, 1], data[:, 3]
    sink = data[:, 4:].sum(axis=1)
    parameters = {f"sr_{direction}": model_fit.slew_rate(time, out, start, end)
                  for direction, (start, end) in SLEW_WINDOWS.items()}
    _, inner = model_fit.inner_capacitance(time, out, sink, delivered, REST_WINDOW, SLEW_WINDOWS)
    parameters["cmiller"] = float(np.mean(list(inner.values())))
    return parameters


def second_stage_deck(header, netlist, lp, load):
    probes = output_stage.current_vectors(LOOP_CORE, m6_fingers(netlist))
    return compose(BENCHES / "model" / "second_stage.sp", header, netlist, {"vin": LOOP_INPUT, "lp": lp, "iload": load},
                   replace={"let m6_a = 0": "let m6_a = " + " + ".join(probes)})


def second_stage_parameters(folder, header, netlist, loop, lp=0):
    """tp2 at rest and its growth with M6's current, from the loop gain with the output sourcing and sinking DC currents."""
    def point(load, name):
        log = run(folder / name, "second_stage", second_stage_deck(header, netlist, lp, load))
        current = echoed(log, "m6_a")
        if current <= 0:
            raise MeasureError(f"{folder / name}: M6 current {current:g} A is not positive")
        return current, tian.loop_gain(str(folder / name))

    # At rest the zero is the loop fit's own. Under load it moves as the nulling resistor's zero
    # does, Cc (Rz - 1/gm6) with Rz from the replica and gm6 as the square root of M6's current, and
    # the lag is fitted with that zero held. The mirror's fp3 belongs to the first stage and is held
    # in every fit.
    rest, (frequency, gain) = point(0, "rest")
    t0 = model_fit.closed_loop_lag(frequency, gain, loop["a0"], loop["fp1"], loop["fz"], loop["fp3"])
    tz0 = 1 / (2 * np.pi * loop["fz"])
    tzm6 = model_fit.zero_growth(loop["nulling"]["gm6"], loop["nulling"]["cc"])
    currents, lags = [rest], [t0]
    for share in LOAD_SHARES:
        current, (frequency, gain) = point(share * rest, f"load_{share:+.2f}")
        zero = tz0 + tzm6 * (np.sqrt(rest / current) - 1)
        currents.append(current)
        lags.append(model_fit.held_zero_lag(frequency, gain, loop["a0"], loop["fp1"], zero, loop["fp3"]))
    tm6 = model_fit.second_stage_law(rest, t0, currents, lags)
    record = {"currents_a": currents, "lags_s": lags, "tm6_s": tm6, "tzm6_s": tzm6}
    (folder / "second_stage.json").write_text(json.dumps(record, indent=2) + "\n")
    return {"fp2": 1 / (2 * np.pi * t0), "tm6": tm6, "tzm6": tzm6, "im6": rest}


def op_parameters(folder, header, netlist, a0, lp=0):
    log = run(folder, "op", compose(BENCHES / "model" / "op.sp", header, netlist, {"vin": LOOP_INPUT, "lp": lp}))
    out = echoed(log, "op_out_v")
    vin = echoed(log, "op_in_v")
    supply = echoed(log, "op_supply_a")
    if supply <= 0:
        raise MeasureError(f"supply current {supply:g} A does not flow into the IP")
    return {"vos": model_fit.offset(vin, out, a0), "iq": supply}


def channel_parameters(folder, header, netlist):
    log = run(folder, "ron", compose(BENCHES / "ron.sp", header, netlist))
    points = {0.3: "ron_03_ohm", 0.7: "ron_07_ohm", 1.3: "ron_13_ohm"}
    ron0, ron1, ron2 = model_fit.ron_fit(list(points), [echoed(log, name) for name in points.values()])
    parameters = {"ron0": ron0, "ron1": ron1, "ron2": ron2}

    # i(Vbus) is the current that the off channels push into the bus
    for vin, key in zip(LEAK_INPUTS, ("ileak_low", "ileak_high")):
        log = run(folder / f"leak_{vin}", "leak", compose(BENCHES / "leak.sp", header, netlist, {"vin": vin}))
        parameters[key] = echoed(log, "bus_high") / OFF_CHANNELS
    return parameters


def bus_parameters(folder, header, netlist):
    run(folder, "cbus", compose(BENCHES / "model" / "cbus.sp", header, netlist, {"vin": LOOP_INPUT}))
    columns, data = tian.read_wrdata(str(folder / "cbus.dat"))
    frequency = tian.frequency_column(str(folder / "cbus.dat"), columns, data)
    bus = tian.complex_column(str(folder / "cbus.dat"), columns, data, "v(bus)")
    cbus = model_fit.capacitance(frequency, 1.0 / bus)

    # the model puts the charge on cbus, so it gives back the same step
    parameters = {"cbus": cbus}
    steps = []
    for vin in KICK_INPUTS:
        log = run(folder / f"kick_{vin}", "kick", compose(BENCHES / "model" / "kick.sp", header, netlist, {"vin": vin}))
        steps.append(echoed(log, "kick_bus_v"))
    parameters.update(model_fit.kick_charges(KICK_INPUTS, steps, cbus))
    return parameters


# SET OF SWITCHES ON TRANSISTORS AND MODEL

SWITCH_DECK = BENCHES / "model" / "switches.sp"
SWITCH_SELECTS = ("v(sel0)", "v(sel1)", "v(sel2)", "v(sel3)")
SWITCHES = (  # name, from and to (V), in the order of the deck's walk
    ("full_rise", 0.3, 1.3),
    ("full_fall", 1.3, 0.3),
    ("half_low_rise", 0.3, 0.8),
    ("half_high_rise", 0.8, 1.3),
    ("half_high_fall", 1.3, 0.8),
    ("mid_rise", 0.8, 0.85),
    ("mid_fall", 0.85, 0.8),
    ("half_low_fall", 0.8, 0.3),
)
SWITCH_NAMES = tuple(name for name, _, _ in SWITCHES)
STEP_TOLERANCE = 0.2    # share of its own step by which a switch's measured step may differ


def settle_times(folder):
    """Settling time in ns of every switch of the set, from the break into the band."""
    results = settle.measure(str(folder), BAND, SWITCH_SELECTS)
    if len(results) != len(SWITCHES):
        raise MeasureError(f"{folder}: {len(results)} switches, expected {len(SWITCHES)}")

    # The measured step tells each switch, so a walk out of order or a missing select fails here.
    times = {}
    for (name, start, end), (duration, step) in zip(SWITCHES, results):
        expected = end - start
        if abs(step - expected) > STEP_TOLERANCE * abs(expected):
            raise MeasureError(f"{folder}: switch {name} moves out by {step * 1e3:.1f} mV, "
                               f"expected {expected * 1e3:.0f} mV")
        times[name] = duration * 1e9
    return times


def switch_errors(model, transistor):
    """Error in % of every switch of the set, and the worst of them."""
    worst = model_fit.settle_error_pct(model, transistor, SWITCH_NAMES)
    errors = {name: model_fit.settle_error_pct({name: model[name]}, {name: transistor[name]}, (name,))
              for name in SWITCH_NAMES}
    return errors, worst


def follower_parameters(folder, header, netlist, lp):
    loop = loop_parameters(folder / "stb", header, netlist, lp)
    parameters = {key: value for key, value in loop.items() if key != "nulling"}
    parameters.update(slew_parameters(folder / "slew", header, netlist, lp))
    parameters.update(second_stage_parameters(folder / "second_stage", header, netlist, loop, lp))
    parameters.update(op_parameters(folder / "op", header, netlist, parameters["a0"], lp))
    return {key + MODES[lp]: value for key, value in parameters.items()}


def model_deck_text(header, netlist, parameters, lp=0):
    instance = model_deck.instance_line(DUT_NODES)
    card = model_deck.model_card(parameters, str(VA))
    # signoff's own .spiceinit loads the compiled model, from the [spice] osdi key
    return compose(SWITCH_DECK, header, netlist, {"lp": lp}, replace={DUT_LINE: instance + "\n" + card})


# OUTPUT

PRINTED = (
    ("a0", "a0", 1.0),
    ("fp1", "fp1_hz", 1.0),
    ("fp2", "fp2_mhz", 1e-6),
    ("fz", "fz_mhz", 1e-6),
    ("fp3", "fp3_mhz", 1e-6),
    ("sr_rise", "sr_rise_v_per_us", 1e-6),
    ("sr_fall", "sr_fall_v_per_us", 1e-6),
    ("vos", "vos_mv", 1e3),
    ("iq", "iq_ua", 1e6),
    ("im6", "im6_ua", 1e6),
    ("cmiller", "cmiller_pf", 1e12),
    ("tm6", "tm6_ns", 1e9),
    ("tzm6", "tzm6_ns", 1e9),
    ("ron0", "ron0_ohm", 1.0),
    ("ron1", "ron1_ohm_per_v", 1.0),
    ("ron2", "ron2_ohm_per_v2", 1.0),
    ("ileak_low", "ileak_low_pa", 1e12),
    ("ileak_high", "ileak_high_pa", 1e12),
    ("cbus", "cbus_ff", 1e15),
    ("qkick_low", "qkick_low_fc", 1e15),
    ("qkick_mid", "qkick_mid_fc", 1e15),
    ("qkick_high", "qkick_high_fc", 1e15),
)
PRINTED += (
    ("a0_lp", "a0_lp", 1.0),
    ("fp1_lp", "fp1_lp_hz", 1.0),
    ("fp2_lp", "fp2_lp_mhz", 1e-6),
    ("fz_lp", "fz_lp_mhz", 1e-6),
    ("fp3_lp", "fp3_lp_mhz", 1e-6),
    ("sr_rise_lp", "sr_rise_lp_v_per_us", 1e-6),
    ("sr_fall_lp", "sr_fall_lp_v_per_us", 1e-6),
    ("vos_lp", "vos_lp_mv", 1e3),
    ("iq_lp", "iq_lp_ua", 1e6),
    ("im6_lp", "im6_lp_ua", 1e6),
    ("cmiller_lp", "cmiller_lp_pf", 1e12),
    ("tm6_lp", "tm6_lp_ns", 1e9),
    ("tzm6_lp", "tzm6_lp_ns", 1e9),
)


def main():
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
            if not os.environ.get(name):
                raise MeasureError(f"{name} is not set")
        if not OSDI.is_file():
            raise MeasureError(f"{OSDI} is missing (make model)")
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])

        # Both modes are fitted in every run, so that the model card is whole in either.
        lp = lp_mode(os.environ)
        parameters = {}
        for mode in MODES:
            parameters.update(follower_parameters(folder / f"lp{mode}", header, netlist, mode))
        parameters.update(channel_parameters(folder / "channel", header, netlist))
        parameters.update(bus_parameters(folder / "cbus", header, netlist))

        run(folder / "transistor", "switches", compose(SWITCH_DECK, header, netlist, {"lp": lp}))
        transistor = settle_times(folder / "transistor")
        run(folder / "model", "switches", model_deck_text(header, netlist, parameters, lp), model=True)
        model = settle_times(folder / "model")
        errors, error = switch_errors(model, transistor)

        record = {"corner": os.environ["SIGNOFF_CORNER"], "lp": lp, "parameters": parameters,
                  "settle_ns": {"transistor": transistor, "model": model}, "settle_error_by_switch_pct": errors,
                  "settle_error_pct": error}
        (folder / "model_parameters.json").write_text(json.dumps(record, indent=2) + "\n")
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    for key, name, scale in PRINTED:
        print(f"{name} = {parameters[key] * scale:.6g}")
    for name in SWITCH_NAMES:
        print(f"settle_transistor_{name}_ns = {transistor[name]:.6g}")
        print(f"settle_model_{name}_ns = {model[name]:.6g}")
        print(f"settle_error_{name}_pct = {errors[name]:.4g}")
    print(f"settle_error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
