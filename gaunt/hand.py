"""Hand figures of the AMUX core: the gain RL/(RE + re) with the alphas, and the output pole."""

import argparse
import math
import sys
from pathlib import Path

import sympy

from gaunt import devices, sim
from gaunt.blocks import amux_core

RL, RE, RE_SMALL, ALPHA_GM, ALPHA_SWITCH, ALPHA_CASCODE = sympy.symbols("R_L R_E r_e alpha_g alpha_s alpha_c",
                                                                        positive=True)
CL, COUT = sympy.symbols("C_L C_out", positive=True)
GAIN = ALPHA_GM * ALPHA_SWITCH * ALPHA_CASCODE * RL / (RE + RE_SMALL)
POLE = 1 / (2 * sympy.pi * RL * (CL + COUT))

GAIN_TOLERANCE = 0.15
POLE_TOLERANCE = 0.30
LOAD_F = 30e-15
BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K


class Disagreement(RuntimeError):
    pass


def unit_ohm(unit: dict) -> float:
    return devices.rppd_resistance(unit["w"], unit["l"])


def resistors(design: dict) -> dict[str, float]:
    """RL and RE of the path from in1_p to out_n, from the rppd unit and the array counts."""
    unit = unit_ohm(design["units"]["signal"])
    return {"rl": unit / design["load"]["out_n"]["parallel"], "re": unit / design["gm"]["re"]["gm1_p"]["parallel"]}


def deck(design: dict, netlist: Path, corner: dict) -> str:
    """Operating point with input 1 selected, then AC from in1 to the outputs with 30 fF loads."""
    levels = design["interface"]
    clock = levels["clock"]["swing_vpp"] / 4
    gm = [f"@q.xdut.xqg1p{k}.qnpn13g2" for k in range(design["gm"]["devices"])]
    switch, cascode = "@q.xdut.xqsgm1_po.qnpn13g2", "@q.xdut.xqcout_n.qnpn13g2"
    lines = ["* amux_core hand figures", *sim.model_lines(corner), f".include {Path(netlist).resolve()}",
             "Xdut in1_p in1_n in2_p in2_n clk_p clk_n out_p out_n vcc vee amux_core", "Vcc vcc 0 0",
             "Vee vee 0 {-vdd}", f"V1p in1_p 0 dc {levels['input_cm_v']} ac 0.5",
             f"V1n in1_n 0 dc {levels['input_cm_v']} ac -0.5", f"V2p in2_p 0 {levels['input_cm_v']}",
             f"V2n in2_n 0 {levels['input_cm_v']}", f"Vckp clk_p 0 {levels['clock_cm_v'] + clock}",
             f"Vckn clk_n 0 {levels['clock_cm_v'] - clock}", f"Cp out_p 0 {LOAD_F}", f"Cn out_n 0 {LOAD_F}",
             ".control", "op",
             f"let ic_gm = {' + '.join(f'{name}[ic]' for name in gm)}", "print ic_gm",
             f"let beta_gm = {gm[0]}[beta]", "print beta_gm",
             f"let beta_switch = {switch}[beta]", "print beta_switch",
             f"let beta_cascode = {cascode}[beta]", "print beta_cascode",
             f"let cout = {cascode}[cbc] + {cascode}[cbcx] + {cascode}[cbcp]", "print cout",
             "ac dec 100 1e9 1e12", "let response = abs(v(out_p) - v(out_n))", "let gain_sim = response[0]",
             "print gain_sim", "meas ac bw_sim when response=gain_sim/sqrt(2) fall=1", ".endc", ".end", ""]
    return "\n".join(lines)


def figures(design: dict, values: dict, temp: float) -> dict[str, float]:
    """Hand gain and pole at the simulated operating point."""
    for key in ("ic_gm", "beta_gm", "beta_switch", "beta_cascode", "cout"):
        if key not in values or not math.isfinite(values[key]) or values[key] <= 0:
            raise Disagreement(f"operating point has no usable {key}")
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    ohms = resistors(design)
    alpha = {name: values[f"beta_{name}"] / (values[f"beta_{name}"] + 1) for name in ("gm", "switch", "cascode")}
    substitutions = {RL: ohms["rl"], RE: ohms["re"], RE_SMALL: thermal / values["ic_gm"], ALPHA_GM: alpha["gm"],
                     ALPHA_SWITCH: alpha["switch"], ALPHA_CASCODE: alpha["cascode"], CL: LOAD_F, COUT: values["cout"]}
    return {"gain": float(GAIN.subs(substitutions)), "pole_hz": float(POLE.subs(substitutions)),
            "re_small": thermal / values["ic_gm"], **ohms}


def compare(name: str, hand: float, simulated: float, tolerance: float) -> float:
    """Relative error of the simulated figure against the hand one; outside the tolerance is an error."""
    if not (math.isfinite(hand) and math.isfinite(simulated)) or hand <= 0 or simulated <= 0:
        raise Disagreement(f"{name}: no comparison of hand {hand} and simulated {simulated}")
    error = simulated / hand - 1
    if abs(error) > tolerance:
        raise Disagreement(f"{name}: simulated {simulated:.4g} against hand {hand:.4g}, "
                           f"{100 * error:+.1f} % (allowed {100 * tolerance:.0f} %)")
    return error


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gaunt.hand")
    parser.add_argument("design", type=Path)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", type=Path, default=Path("build/hand"))
    args = parser.parse_args(argv)
    status = 0
    try:
        design = amux_core.load(args.design)
        corner = sim.corners()[args.corner]
        values = sim.run(deck(design, args.netlist, corner), args.run / args.corner)
        hand = figures(design, values, corner["temp"])
        print(f"RL = {hand['rl']:.2f} ohm, RE = {hand['re']:.2f} ohm, re = {hand['re_small']:.2f} ohm, "
              f"Cout = {values['cout'] * 1e15:.2f} fF")
        for name, hand_value, key, tolerance in (("gain", hand["gain"], "gain_sim", GAIN_TOLERANCE),
                                                 ("bandwidth", hand["pole_hz"], "bw_sim", POLE_TOLERANCE)):
            simulated = values.get(key, float("nan"))
            print(f"{name}: hand {hand_value:.4g}, simulated {simulated:.4g}")
            try:
                error = compare(name, hand_value, simulated, tolerance)
                print(f"{name}: {100 * error:+.1f} %, within {100 * tolerance:.0f} %")
            except Disagreement as error:
                print(f"gaunt.hand: {error}", file=sys.stderr)
                status = 1
    except (sim.SimulationError, amux_core.ParameterError, Disagreement, KeyError) as error:
        print(f"gaunt.hand: {error}", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
