#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model.py  Verilog-A model fitted at the corner, against transistors
# ----------------------------------------------------------------------
# The blocks are fitted from AC runs of the whole transistor circuit at
# the corner in the environment, each block as a ratio of node voltages
# with its real loads. The taps are taken with their throws off, so each
# throw's section carries the load that it adds to its own tap. Each
# loop stage is fitted from one open-loop run in test mode, broken at
# the limiter's gates by a 1 kH choke and driven through 1 F, so the
# operating point is that of the closed loop. Its saturation comes from
# a DC sweep of the same loop broken at DC too.

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import trimmed  # noqa: E402
from mestau.blockfit import fit_admittance, fit_swing, section_factors, stage_factors  # noqa: E402
from mestau.delay import delay_at, group_delay, steps  # noqa: E402
from mestau.errors import MeasurementError  # noqa: E402
from mestau.ring import read_ring_law, ring_frequency, search_trim  # noqa: E402
from mestau.section import fit_section  # noqa: E402
from mestau.spicedata import read_wrdata  # noqa: E402

STATES       = trimmed.STATES
CODES        = range(8)
REFERENCE    = trimmed.REFERENCE
F0           = trimmed.F0
STEP         = trimmed.STEP
UNTRIMMED    = 2                       # state whose delay over state 0 is the untrimmed nominal
CHAIN_SWEEP  = "lin 191 0.5g 10g"      # to the ring's third harmonic
LOOP_SWEEP   = "lin 191 0.5g 10g"      # the loop too, for the ring's third harmonic
LOOP_DC      = "-0.4 0.4 5m"           # limiter input, well past the injector's full switch
LOOP         = ROOT / "circuit" / "ttd_loop.sp"
THROW_TOP    = 4.5e9                   # throws fitted below this
SOURCE       = ROOT / "model" / "mestau.va"

# zeros and poles that each block's section may take
ORDERS = {
    "input":    [(3, 3), (2, 3), (2, 2), (1, 2), (1, 1)],
    "cell":     [(3, 3), (2, 3), (2, 2), (1, 2), (1, 1)],
    "throw":    [(3, 3), (2, 3), (2, 2), (1, 2), (1, 1)],
    "buffer":   [(0, 1)],
    "stage":    [(2, 4), (1, 3), (1, 2)],
    "injector": [(2, 3), (1, 2), (0, 2)],
}
FACTORS      = 2            # second-order factors a block holds
OFFSET       = 1e-3         # limiter input offset, starts the ring as the long load does
SWING_RATIO  = 1.6          # peaked stage's swing in the ring over its DC swing, fitted at
                            # four crossings (fit_code)

MODEL_STEP   = 2e-12        # largest time step of a model ring run
MODEL_STOP   = 30e-9        # model ring length, a weak ring at slow grows for 15 ns


# ----------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------

def chain_run(code):
    """Node voltages of the whole circuit in each state at one code, test low."""
    lines = ["Vsrc emf 0 dc 0 ac 1"]
    saves, lets, names = [], [], []
    for state in STATES:
        chip = f"x{state}.xdut"
        lines.append(f"X{state} emf {trimmed.state_pins(state)} {trimmed.pins(code)} 0 "
                     f"o{state}p o{state}n d{state} vdd 0 tb_mestau")
        nodes = {f"vin{state}": (f"x{state}.inp", f"x{state}.inn"),
                 f"line{state}": (f"{chip}.selp", f"{chip}.seln"),
                 f"out{state}": (f"o{state}p", f"o{state}n")}
        nodes |= {f"t{tap}s{state}": (f"{chip}.t{tap}p", f"{chip}.t{tap}n") for tap in range(4)}
        for name, (positive, negative) in nodes.items():
            saves += [positive, negative]
            lets.append(f"let {name} = v({positive})-v({negative})")
            names.append(name)

    # source current, for the input pins' admittance
    saves += ["x0.a", "x0.b"]
    lets.append("let iin = ((0.5-v(x0.a))-(-0.5-v(x0.b)))/100")
    names.append("iin")

    control = "\n".join([f"save {' '.join(saves)}", "op", f"ac {CHAIN_SWEEP}", *lets,
                         f"wrdata chain.txt {' '.join(names)}"])
    folder = trimmed.run(f"chain_code{code}", trimmed.deck(f"chain at trim code {code}",
                                                            "\n".join(lines), control))
    return read_wrdata(folder / "chain.txt", names)


def loop_stages():
    """Output nodes of the test loop's stages in ttd_loop, limiter to drive."""
    text = LOOP.read_text()
    gains = sorted({int(number) for number in re.findall(r"\bgain(\d+)p\b", text)})
    if not gains or gains != list(range(1, len(gains) + 1)):
        raise MeasurementError(f"{LOOP.name}: gain stages {gains} are not numbered from 1")
    for node in ("limiterp", "drivep"):
        if not re.search(rf"\b{node}\b", text):
            raise MeasurementError(f"{LOOP.name}: no node {node}")
    return ["limiter", *(f"gain{number}" for number in gains), "drive"]


def open_netlist(dc=False):
    """The top level with its loop broken at the limiter gates, as mestau_open and tb_open.

    For AC the gates take the line's DC through a choke and the drive
    through 1 F. With dc set, they take the line's common mode and the
    source Vbreak as their difference, so the loop is open at DC too.
    """
    text = (ROOT / "circuit" / "mestau.sp").read_text()
    block = text[text.index(".subckt mestau "):text.index(".ends mestau")]
    block = block.replace(".subckt mestau ", ".subckt mestau_open ", 1)
    block, loops = re.subn(r"^Xloop\s+selp\s+seln\s", "Xloop lsp lsn ", block, flags=re.MULTILINE)

    # The divider only loads the ring buffer, which is off the loop, and
    # its latches cost the operating point a gmin stepping.
    block, dividers = re.subn(r"^Xdiv\s.*$", "Rdiv div_out vss 1meg", block, flags=re.MULTILINE)
    if loops != 1 or dividers != 1:
        raise MeasurementError("mestau.sp: no single Xloop and Xdiv line to break the loop at")
    if dc:
        block += "\n".join([
            "Bbreakp lsp vss v=(v(selp)+v(seln))/2+v(breakd)/2",
            "Bbreakn lsn vss v=(v(selp)+v(seln))/2-v(breakd)/2",
            "Vbreak breakd vss dc 0",
            ".ends mestau_open",
        ])
    else:
        block += "\n".join([
            "Lbreakp selp lsp 1k",
            "Lbreakn seln lsn 1k",
            "Cbreakp lsp breakp 1",
            "Cbreakn lsn breakn 1",
            "Vbreakp breakp 0 dc 0 ac 0.5",
            "Vbreakn breakn 0 dc 0 ac 0.5 180",
            ".ends mestau_open",
        ])
    fixture = (ROOT / "benches" / "fixture.sp").read_text()
    fixture = fixture.replace("tb_mestau", "tb_open").replace("vdd vss mestau\n", "vdd vss mestau_open\n")
    return block + "\n" + fixture


def loop_run(code):
    """Each loop node against the limiter gates, state 3, test high, in AC and at DC.

    Returns the AC voltages and the DC sweep, each keyed by node: the
    gates (gates), every stage output and tap 0 (tap0).
    """
    chip = "x0.xdut"
    nodes = {"gates": (f"{chip}.lsp", f"{chip}.lsn")}
    nodes |= {stage: (f"{chip}.xloop.{stage}p", f"{chip}.xloop.{stage}n") for stage in loop_stages()}
    nodes["tap0"] = (f"{chip}.t0p", f"{chip}.t0n")
    saves = " ".join(f"{positive} {negative}" for positive, negative in nodes.values())
    lets = [f"let {name} = v({positive})-v({negative})" for name, (positive, negative) in nodes.items()]
    names = list(nodes)

    runs = {}
    for kind, analysis in (("ac", f"op\nac {LOOP_SWEEP}"), ("dc", f"dc v.{chip}.vbreak {LOOP_DC}")):
        lines = [open_netlist(kind == "dc"), "Vsrc emf 0 0",
                 f"X0 emf {trimmed.state_pins(3)} {trimmed.pins(code)} hi o0p o0n d0 vdd 0 tb_open"]
        control = "\n".join([f"save {saves}", analysis, *lets, f"wrdata loop.txt {' '.join(names)}"])
        folder = trimmed.run(f"loop_{kind}_code{code}",
                             trimmed.deck(f"open loop {kind} at trim code {code}", "\n".join(lines), control))
        runs[kind] = read_wrdata(folder / "loop.txt", names)
    return runs["ac"], runs["dc"]


# ----------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------

def section(freq, h, kind, top=None):
    """A block's section, the closest fit of its orders whose poles are stable.

    The line collects every tap through the throws' off capacitance, so
    a throw's response is not quite a section, and a high order can place
    a pole and a zero close together in the right half plane, which a
    transient would grow. A loop stage's section must also split into a
    degeneration and a load (stage_factors).
    """
    if top is not None:
        inside = freq <= top
        freq, h = freq[inside], h[inside]
    kept, failures = None, []
    for zeros, poles in ORDERS[kind]:
        fit = fit_section(freq, h, zeros, poles)
        try:
            if kind in ("stage", "injector"):
                factors = stage_factors(fit.zeros, fit.poles, peaked=kind == "stage")
            else:
                factors = section_factors(fit.zeros, fit.poles, FACTORS)
        except MeasurementError as error:
            failures.append(f"{zeros}/{poles}: {error}")
            continue
        if kept is None or fit.residual < kept["residual"]:
            kept = {"gain": fit.gain, "order": [zeros, poles], "residual": fit.residual,
                    "factors": [list(factor) for factor in factors]}
    if kept is None:
        raise MeasurementError(f"{kind}: no stable section; " + "; ".join(failures))
    return kept


def fit_code(chain, loop):
    freq = chain["frequency"]

    # unloaded taps: tap 0 and cell 1 from state 3, cells 2 and 3 from state 0
    input_h = chain["t0s3"] / chain["vin3"]
    cells = [chain["t1s3"] / chain["t0s3"], chain["t2s0"] / chain["t1s0"],
             chain["t3s0"] / chain["t2s0"]]
    unloaded = [input_h]
    for cell in cells:
        unloaded.append(unloaded[-1] * cell)

    resistance, capacitance = fit_admittance(freq, chain["vin0"], chain["iin"])
    parameters = {
        "input": section(freq, input_h, "input") | {"resistance": resistance,
                                                      "capacitance": capacitance},
        "cells": [section(freq, cell, "cell") for cell in cells],
        "throws": [section(freq, chain[f"line{state}"] / chain[f"vin{state}"] / unloaded[state],
                           "throw", THROW_TOP) for state in STATES],
        "buffer": section(freq, chain["out0"] / chain["line0"], "buffer"),
    }

    # Each loop stage from its own node ratio and DC transfer, the
    # injector pair last. Driven open-loop transients at slow_hot and
    # slow_cold_high showed the transistors' late stages lagging less
    # under compression than the model's with their DC swings, so every
    # peaked stage swings SWING_RATIO times its DC fit. The ratio is the
    # least-squares fit, at slow_hot, fast_cold, slow_cold_high and
    # fast_hot_low and code 3, of the cell delay that the tester's fit
    # reads from the model's rings to that read from the transistors'.
    # With 1.6 the model reads +0.59, +0.30, -1.01 and +0.51 ps off
    # there, and with 1 +0.99, +1.02, -0.09 and +0.96 ps. slow_cold_high,
    # where the gain stages from gain6 on run saturated, pulls the other
    # way.
    ac, dc = loop
    nodes = ["gates", *loop_stages(), "tap0"]
    stages = []
    for before, node in zip(nodes, nodes[1:]):
        kind, sign = ("injector", -1) if node == "tap0" else ("stage", 1)
        h = sign * ac[node] / ac[before]
        stage = section(ac["frequency"], h, kind)
        swing, stage["swing_error"] = fit_swing(dc[before], sign * dc[node], stage["gain"],
                                                degeneration(stage["factors"]))
        stage["swing"] = swing if kind == "injector" else SWING_RATIO * swing
        stages.append(stage)
    parameters["stages"] = stages
    return parameters


def degeneration(factors):
    """A loop stage's peaked gain over its low-frequency gain, 1 for a plain pair."""
    zero, _, pole, _ = factors[0]
    return zero / pole if zero else 1.0


def supply():
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    if not match:
        raise MeasurementError(f"{os.environ['SIGNOFF_HEADER']}: no .param vdd")
    return float(match.group(1))


def block_runs(codes=CODES, parameters=None):
    """Parameters for the codes given, added to parameters, and the transistors' S21 at the reference code.

    A code already in parameters is not run again.
    """
    if parameters is None:
        parameters = {"supply": supply(), "codes": {}}
    s21 = None
    for code in codes:
        if str(code) in parameters["codes"]:
            continue
        chain = chain_run(code)
        parameters["codes"][str(code)] = fit_code(chain, loop_run(code))
        if code == REFERENCE:
            s21 = (chain["frequency"], np.array([2 * chain[f"out{state}"] for state in STATES]))
    return parameters, s21


def fit_parameters():
    """Every model parameter for all eight trim codes at the corner in the environment.

    Runs the transistor AC runs through SIGNOFF_HEADER, SIGNOFF_NETLIST and
    SIGNOFF_DIR, and returns plain floats and lists, so the result can be
    written as JSON.
    """
    return block_runs()[0]


# ----------------------------------------------------------------------
# Model netlist
# ----------------------------------------------------------------------

def compile_model(folder):
    """Compile model/mestau.va with OpenVAF into folder/mestau.osdi."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "mestau.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not osdi.is_file():
        raise MeasurementError(f"openvaf failed on {SOURCE}:\n{result.stdout}")
    return osdi


def osdi_line(osdi):
    """The line that loads the compiled model, for the .control section."""
    return f"pre_osdi {osdi}"


def factor_values(block):
    values = {"gain": block["gain"]}
    for tag, (zero_sum, zero_product, pole_sum, pole_product) in zip("ab", block["factors"]):
        values |= {f"zero_sum_{tag}": zero_sum, f"zero_product_{tag}": zero_product,
                   f"pole_sum_{tag}": pole_sum, f"pole_product_{tag}": pole_product}
    return values


def stage_values(stage):
    """A loop stage's degeneration, from its peaking zero and pole, its load and its swing."""
    (zero, _, _, _), *loads = stage["factors"]
    values = {"gain": stage["gain"], "swing": stage["swing"],
              "degeneration": degeneration(stage["factors"]), "degeneration_time": zero}
    for tag, (zero_sum, zero_product, pole_sum, pole_product) in zip("bc", loads):
        values |= {f"zero_sum_{tag}": zero_sum, f"zero_product_{tag}": zero_product,
                   f"pole_sum_{tag}": pole_sum, f"pole_product_{tag}": pole_product}
    return values


def card(name, module, values):
    return f".model {name} {module} " + " ".join(f"{key}={value:.9g}" for key, value in values.items())


def cards(parameters, code):
    """Model cards of one trim code, named after the code."""
    block = parameters["codes"][str(code)]
    lines = [
        card(f"input_{code}", "ttd_input_model",
             factor_values(block["input"]) | {"resistance": block["input"]["resistance"],
                                              "capacitance": block["input"]["capacitance"]}),
        *(card(f"cell{index}_{code}", "ttd_cell_model", factor_values(cell))
          for index, cell in enumerate(block["cells"], start=1)),
        *(card(f"throw{state}_{code}", "ttd_throw_model", factor_values(throw) | {"position": state})
          for state, throw in enumerate(block["throws"])),
        card(f"buffer_{code}", "ttd_buffer_model", factor_values(block["buffer"])),
        *(card(f"stage{index}_{code}", "ttd_stage_model",
               stage_values(stage) | {"offset": OFFSET if index == 1 else 0.0})
          for index, stage in enumerate(block["stages"], start=1)),
        ".model line_sum ttd_line_model",
        ".model injector ttd_injector_model",
    ]
    return lines


def chip(parameters, code, state, tag=""):
    """One model chip with its source, pin drivers and load, nodes suffixed by tag.

    The source and load are those of benches/fixture.sp. The trim code
    selects the model cards, as the trim pins select the loads.
    """
    stages = len(parameters["codes"][str(code)]["stages"])

    def node(name):
        return name + tag

    state0 = "hi" if state & 1 else "0"
    state1 = "hi" if state & 2 else "0"
    lines = [
        # source
        f"Esp{tag} {node('sp')} 0 emf 0 0.5",
        f"Esn{tag} {node('sn')} 0 emf 0 -0.5",
        f"Rsp{tag} {node('sp')} {node('a')} 50",
        f"Rsn{tag} {node('sn')} {node('b')} 50",
        f"Ccp{tag} {node('a')} {node('inp')} 100p",
        f"Ccn{tag} {node('b')} {node('inn')} 100p",

        # pin drivers
        f"Rs0{tag} {state0} {node('s0')} 1k",
        f"Rs1{tag} {state1} {node('s1')} 1k",
        f"Rte{tag} test {node('te')} 1k",

        # chain
        f"Nin{tag} {node('inp')} {node('inn')} {node('inject')} {node('tap0')} input_{code}",
        *(f"Ncell{index}{tag} {node(f'tap{index - 1}')} {node(f'tap{index}')} cell{index}_{code}"
          for index in (1, 2, 3)),
        *(f"Nthrow{index}{tag} {node(f'tap{index}')} {node('line')} {node('s0')} {node('s1')} vdd 0 "
          f"throw{index}_{code}" for index in range(4)),
        f"Nline{tag} {node('line')} line_sum",
        f"Nbuffer{tag} {node('line')} {node('outp')} {node('outn')} buffer_{code}",

        # test loop
        *(f"Nstage{index}{tag} {node('line') if index == 1 else node(f'stage{index - 1}')} "
          f"{node(f'stage{index}')} stage{index}_{code}" for index in range(1, stages + 1)),
        f"Ninject{tag} {node(f'stage{stages}')} {node('inject')} {node('ringp')} {node('ringn')} "
        f"{node('te')} vdd 0 injector",

        # load
        f"Rl{tag} {node('outp')} {node('outn')} 100",
        f"Clp{tag} {node('outp')} 0 100f",
        f"Cln{tag} {node('outn')} 0 100f",
    ]
    return lines


def supplies(parameters, test_rise=trimmed.TEST_RISE):
    vdd = parameters["supply"]
    return [f"Vdd vdd 0 {vdd:g}", f"Vhi hi 0 {vdd:g}",
            f"Vtest test 0 pwl(0 0 {test_rise:g} 0 {test_rise + 50e-12:g} {vdd:g})"]


def model_netlist(parameters, osdi, code, state):
    """Netlist lines of the model chip at one trim code and state, in its bench.

    The lines hold the model cards, the chip, the bench's 100 ohm source
    (open-circuit voltage v(emf), zero here and 1 in AC), the 100 ohm and
    100 fF load, and the test pin rising through 1 kohm 100 ps after the
    operating point. The ring's differential output, where it feeds the
    divider, is on nodes ringp and ringn, and the chip output on outp and
    outn. The caller adds its analysis and a .control section that
    starts with the line osdi_line(osdi), `pre_osdi PATH`, so that the
    compiled model is loaded before the netlist is read.
    """
    lines = [f"* model chip at trim code {code}, state {state}, from {Path(osdi).name}",
             *cards(parameters, code), *supplies(parameters),
             "Vsrc emf 0 dc 0 ac 1", *chip(parameters, code, state)]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------

def model_deck(title, osdi, body, control):
    return "\n".join([f"* {title}", body, ".option method=gear reltol=1e-4", ".control",
                      osdi_line(osdi), "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      control, trimmed.CPU_REPORT, ".endc", ".end"]) + "\n"


def model_s21(parameters, osdi, code):
    body = [*cards(parameters, code), *supplies(parameters), "Vsrc emf 0 dc 0 ac 1"]
    for state in STATES:
        body += chip(parameters, code, state, f"_{state}")
    control = "\n".join(["op", f"ac {CHAIN_SWEEP}",
                         *(f"let s{state} = 2*(v(outp_{state})-v(outn_{state}))" for state in STATES),
                         "wrdata s21.txt " + " ".join(f"s{state}" for state in STATES)])
    folder = trimmed.run(f"model_ac_code{code}",
                         model_deck(f"model S21 at trim code {code}", osdi, "\n".join(body), control))
    names = [f"s{state}" for state in STATES]
    data = read_wrdata(folder / "s21.txt", names)
    return data["frequency"], np.array([data[name] for name in names])


def model_rings(parameters, osdi, code):
    body = [*cards(parameters, code), *supplies(parameters), "Vsrc emf 0 0"]
    for state in STATES:
        body += chip(parameters, code, state, f"_{state}")
    names = [f"y{state}" for state in STATES]
    control = "\n".join([
        f"tran {MODEL_STEP:g} {MODEL_STOP:g} 0 {MODEL_STEP:g}",
        *(f"let y{state} = v(ringp_{state})-v(ringn_{state})" for state in STATES),
        f"wrdata ring.txt {' '.join(names)}",
    ])
    folder = trimmed.run(f"model_ring_code{code}",
                         model_deck(f"model rings at trim code {code}", osdi, "\n".join(body), control))
    data = read_wrdata(folder / "ring.txt", names)
    return [ring_frequency(*trimmed.settled(data["time"], data[name]), trimmed.RING_SKIP)
            for name in names]


def delays_at_f0(freq, response):
    return np.array([delay_at(freq, row, F0) for row in group_delay(freq, response)])


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    parameters, (freq, transistor) = block_runs([REFERENCE])
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
    osdi = compile_model(folder / "osdi")

    # Only the codes that the search counts or keeps are fitted, because
    # no figure reads another code's model.
    def fitted(code):
        if str(code) not in parameters["codes"]:
            block_runs([code], parameters)
            (folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
        return parameters

    # agreement at code 3
    model_freq, model = model_s21(parameters, osdi, REFERENCE)
    transistor_delays = delays_at_f0(freq, transistor)
    model_delays = delays_at_f0(model_freq, model)
    for state in STATES:
        print(f"# state {state}: transistors {transistor_delays[state] * 1e12:.3f} ps, "
              f"model {model_delays[state] * 1e12:.3f} ps at 2 GHz")
    print(f"# model cell delay at code {REFERENCE}: "
          f"{(model_delays[-1] - model_delays[0]) / 3 * 1e12:.3f} ps at 2 GHz")

    # test procedure on the model
    law = read_ring_law(ROOT / "benches" / "ring_law.toml")
    search = search_trim(lambda code: model_rings(fitted(code), osdi, code), law, STATES,
                         REFERENCE, F0, STEP, trimmed.conditions())
    chosen_freq, chosen = model_s21(fitted(search.code), osdi, search.code)
    chosen_steps = steps(delays_at_f0(chosen_freq, chosen))

    for code in sorted(search.counted):
        print(f"# model code {code} ring GHz: "
              + " ".join(f"{frequency / 1e9:.4f}" for frequency in search.counted[code]))
    for code in sorted(search.fitted):
        print(f"# model code {code} fitted step {search.fitted[code][1] * 1e12:.3f} ps")
    print("# model steps at the chosen code: "
          + " ".join(f"{value * 1e12:.3f}" for value in chosen_steps) + " ps")
    for state, frequency in zip(STATES, search.counted[REFERENCE]):
        print(f"model_ring{state}_ghz = {frequency / 1e9:.4f}")
    print(f"model_chosen_code = {search.code}")
    print(f"delay_error_ps = {np.max(np.abs(model_delays - transistor_delays)) * 1e12:.3f}")
    print(f"trim_step_error_ps = {np.max(np.abs(chosen_steps - STEP)) * 1e12:.3f}")
    print(f"untrimmed_delay_ps = {(model_delays[UNTRIMMED] - model_delays[0]) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        raise SystemExit(f"model: {error}")
