"""psrr bench (a signoff command bench): PSRR of the whole driver at 20 kHz with 3-sigma branch
mismatch of both integrators' networks, on transistors.

1. Short mismatch runs (30 fixed seeds, the kit's mismatch switched on in these decks only) of the
   branch passives exactly as the netlist draws them: for int1 and int2, the R, Rfb and C branch of
   each summing node (sa, sb), found by net names (scripts/netlist.py). Each run gives the reference's
   mismatch fractions, R_sa = (1-a)R, R_sb = (1+a)R, Rfb (1-/+b), C (1-/+c); their sigmas follow.
2. A copy of $SIGNOFF_NETLIST with both networks scaled to 3 sigma in the worst polarity of the PSRR
   expression ("Analysis and Design of Switching Amplifiers for Smartphones", section 3.3.1, eqs.
   3.16a-b: the output error goes as (a + c) s + (a - b)/(Rfb C), so a and c of one sign, b of the
   other).
3. The whole circuit from EN low, with the top cell's logic model (benches/logic_run_hold.spice)
   pointed at benches/run_hold.v, built here, which holds calctl's RUN outputs from EN on with the
   trim at a 3-sigma code, CODE = 168 (R2-4: 40 LSB, 31 mV of output offset, the 3-sigma raw offset
   of the architecture's budget), so that the trim DAC's own supply sensitivity at a code away from
   its middle is in the figure; the inputs at VCM;
   100 mV peak of 20 kHz ripple on the 5 V source (VDD and PVDD) from 60 us; the 20 kHz parts of the
   VDD pin and of OUTP - OUTN over 2 whole ripple periods from 120 us (RUN's own settling, 4 mV at
   50 us, is below 10 uV by then). It runs in two passes (benches/settled.py): the operating point
   without device bypass, then the transient with bypass from it. This deck runs with ngspice's trtol at 1 (the value it takes by
   itself with an XSPICE device), not the 7 of the other benches: a 300 uV output at 20 kHz is
   0.25 ns of pulse width, finer than the edges that trtol 7 resolves. It keeps the header's KLU
   pivot threshold (1e-2): at cal's 1e-3 the same deck at tt read 54.5 dB against 62.6 dB and took
   more CPU (design notes, "Session 4: run time").
4. The real-number model (benches/model.py: its block decks and fits at this corner, on the netlist
   without the scaling, int1's deck at the same trim code) with the same a, b, c of both networks,
   the same code, ripple, inputs and window:
   model_psrr_db, and model_error_db = |model_psrr_db - psrr_db|. The transistors' figures are
   printed first, so that a failure of the model's part leaves them standing (and fails the bench).
Every ngspice run (the 30 branch decks and both passes) goes through settled.run_ngspice, which fails
on an error, a time step too small, an aborted analysis, a transient operating point or a
co-simulator that did not load.
Prints psrr_db, ripple_mv, out_uv, tri_cm_track_mv (DR1: the 20 kHz part of the triangle's carrier-period
mean minus int2's output common mode, in the same window), and a, b, c of each network in percent (3-sigma
values used) and trim_code; then model_psrr_db, model_error_db, model_out_uv, model_tri_cm_track_mv, thesis_psrr_db
(the loop's small-signal equations with the same fitted parameters and mismatch: the reference's
analysis, scripts/model_fit.py psrr_linear) and the model part's CPU seconds (model_cpu_s: its block
decks and the model's run).
"""
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import model_fit  # noqa: E402
import netlist  # noqa: E402
import loopcut  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import settled  # noqa: E402
import model  # noqa: E402  (benches/model.py)

SEEDS = range(1, 31)
CODE = 168  # the trim code held in RUN: 3 sigma of the raw offset above the middle (R2-4)
NETWORKS = {"int1_net": ("sa", "sb"), "int2_net": ("sa", "sb")}  # the passives of int1 and int2
# Where a cell is simulated from its extraction, its network is no subcircuit of its own: the
# branches are found by the same net names in the flat cell (int1's merged extraction keeps sa, sb).
FLAT = {"int1_net": "int1", "int2_net": "int2"}
FB, OUTS = ("FBP", "FBN"), ("OP", "ON")
RIPPLE, T_RIPPLE, T_MEAS, F_RIPPLE, PERIODS, T_END = 0.1, 60e-6, 120e-6, 20e3, 2, 222e-6
CARRIER = 4e-6
# The top cell on the board's nets (benches/board.spice instantiates none)
DUT = "XDUT VDD 0 PVDD 0 DVDD INP INN OUTP OUTN VCM CLK EN MUTE DONE achene"


class BenchError(Exception):
    pass


def resolve_networks(net_text):
    """{subcircuit: summing pair} for each network in this netlist: its own subcircuit (schematic)
    or the flat cell (extraction); a netlist with neither fails the bench."""
    found = {}
    for name, pair in NETWORKS.items():
        try:
            netlist.find_subckt(net_text, name)
            found[name] = pair
        except netlist.NetlistError:
            netlist.find_subckt(net_text, FLAT[name])
            found[FLAT[name]] = pair
    return found


def branch_deck(header, net_text, seed, networks):
    """One mismatch sample of every branch: each chain from 1 V to ground, each capacitor branch at 1 MHz."""
    lines, probes = [], []
    for cell, pair in networks.items():
        sub, _, _ = netlist.find_subckt(net_text, cell)
        for side in pair:
            found = netlist.branches(sub, side, FB, OUTS)
            for key in ("r", "rfb"):
                tag = f"{cell}_{side}_{key}"
                start = side.lower()
                for k, e in enumerate(found[key]):
                    a, b = (n.lower() for n in e.nodes[:2])
                    rename = {start: f"{tag}_top"}
                    nodes = [rename.get(a, f"{tag}_{a}"), rename.get(b, f"{tag}_{b}")]
                    params = " ".join(f"{k2}={v}" for k2, v in e.params.items())
                    lines.append(f"X{tag}_{k} {nodes[0]} {nodes[1]} 0 {e.model} {params}")
                # The chain's far end goes to ground.
                far_end = netlist.res_chain(sub, start, found[key][0])[1]
                lines = [re.sub(rf"\b{tag}_{re.escape(far_end)}\b", "0", line) for line in lines]
                lines.append(f"V{tag} {tag}_top 0 dc 1")
                probes.append((tag, f"V{tag}", "r"))
            tag = f"{cell}_{side}_c"
            for k, e in enumerate(found["c"]):
                a, b = (n.lower() for n in e.nodes[:2])
                first, second = (f"{tag}_top", "0") if a == side.lower() else ("0", f"{tag}_top")
                params = " ".join(f"{k2}={v}" for k2, v in e.params.items())
                lines.append(f"X{tag}_{k} {first} {second} {e.model} {params}")
            lines.append(f"V{tag} {tag}_top 0 dc 0 ac 1")
            probes.append((tag, f"V{tag}", "c"))
    control = ["op"] + [f"let {tag} = 1/abs(i({src}))" for tag, src, kind in probes if kind == "r"]
    control += [f"print {tag}" for tag, src, kind in probes if kind == "r"]
    control += ["ac lin 1 1meg 1meg"] + [f"let {tag} = abs(i({src}))/(2*pi*1e6)" for tag, src, kind in probes if kind == "c"]
    control += [f"print {tag}" for tag, src, kind in probes if kind == "c"]
    # This deck's own fixed seed replaces the header's.
    header = re.sub(r"(?m)^(\.option\s+)seed=\d+", rf"\g<1>seed={seed}", header)
    return "\n".join([f"* branch mismatch, seed {seed}", header, ".param MC_MM_SWITCH=1",
                      *lines, ".control", *control, ".endc", ".end", ""]), [tag for tag, _, _ in probes]


def mismatch(header, net_text, folder, networks):
    samples = []
    for seed in SEEDS:
        deck, tags = branch_deck(header, net_text, seed, networks)
        log = settled.run_ngspice(deck, folder, f"branches_{seed}")
        found = {m[1].lower(): float(m[2]) for m in re.finditer(r"(?m)^(\w+)\s*=\s*(\S+)", log)}
        missing = [tag for tag in tags if tag.lower() not in found]
        if missing:
            raise BenchError(f"seed {seed}: no value for {missing[:3]}")
        samples.append(found)
    sigmas = {}
    for cell, (sa, sb) in networks.items():
        for key, letter in (("r", "a"), ("rfb", "b"), ("c", "c")):
            x = np.array([(s[f"{cell}_{sb}_{key}"] - s[f"{cell}_{sa}_{key}"]) / (s[f"{cell}_{sb}_{key}"] + s[f"{cell}_{sa}_{key}"])
                          for s in samples])
            if not np.all(np.isfinite(x)) or np.all(x == 0):
                raise BenchError(f"{cell} {key}: mismatch runs gave no spread (mismatch not switched on?)")
            sigmas[(cell, letter)] = float(np.std(x, ddof=1))
    return sigmas


def whole_deck(header, cells_path, vvp):
    header = re.sub(r"\bxtrtol=\d+", "xtrtol=1", header)
    if "xtrtol=1" not in header:
        raise BenchError("the header sets no xtrtol to tighten")
    board = (ROOT / "benches" / "board.spice").read_text()
    top = (ROOT / "blocks" / "achene.spice").read_text()
    if re.search(r"(?im)^\.model\s+achene_calctl\b", top):
        raise BenchError("the top cell defines its logic model itself: the deck's would be ignored")
    # The deck's logic: logic_run_hold.spice, pointed at the hold module built in this folder.
    logic = (ROOT / "benches" / "logic_run_hold.spice").read_text()
    model = '"$ROOT/build/rtl/run_hold.vvp"'
    if model not in logic:
        raise BenchError("logic_run_hold.spice's model line is not the one this bench points at its own build")
    logic = logic.replace(model, f'"./{vvp}"')
    board = re.sub(r"(?m)^\.include \$ROOT/blocks/achene\.spice\s*$", lambda _: top, board)
    if "$ROOT" in board + logic:
        raise BenchError("a $ROOT path is left in the deck, which ngspice run here would not expand")
    return "\n".join([
        "* psrr: whole driver with 3-sigma branch mismatch and 20 kHz supply ripple", header,
        f".include {cells_path}", settled.kit_cells(top), board, logic,
        f".param ripple={RIPPLE} tripple={T_RIPPLE}", DUT,
        "VSIGP inps icm 0", "VSIGN inns icm 0",
        ".save v(OUTP) v(OUTN) v(VDD) v(EN) v(DONE) v(xdut.run5) i(VIVDD) i(VIPVDD) v(xdut.tri) v(xdut.o2p) v(xdut.o2n)",
        ".control", "set wr_singlescale", "set wr_vecnames", f"tran 5n {T_END} 0 50n",
        "wrdata psrr.dat v(OUTP) v(OUTN) v(VDD) v(EN) v(DONE) v(xdut.run5) i(VIVDD) i(VIPVDD) v(xdut.tri) v(xdut.o2p) v(xdut.o2n)", "rusage all", ".endc", ".end", ""])


def psrr_figures(data):
    t = data["time"]
    ripple = abs(measure.tone(t, data["v(vdd)"], F_RIPPLE, T_MEAS, PERIODS))
    out = abs(measure.tone(t, data["v(outp)"] - data["v(outn)"], F_RIPPLE, T_MEAS, PERIODS))
    if ripple < 0.01:
        raise measure.MeasureError(f"only {ripple * 1e3:.3g} mV of ripple reached the VDD pin")
    if out <= 0:
        raise measure.MeasureError("no output at the ripple frequency")
    # DR1: the triangle's common mode against int2's output common mode, both carrier-period means,
    # at the ripple frequency: the part of the supply ripple that the two do not share.
    tri_minus_cm2 = data["v(xdut.tri)"] - (data["v(xdut.o2p)"] + data["v(xdut.o2n)"]) / 2
    grid, mean = measure.moving_period_mean(t, tri_minus_cm2, CARRIER, 20e-9)
    # (the period mean passes F_RIPPLE with sinc(F_RIPPLE x CARRIER) = 0.974: divided back out)
    track = abs(measure.tone(grid, mean, F_RIPPLE, T_MEAS, PERIODS)) / np.sinc(F_RIPPLE * CARRIER)
    t_run = measure.first_edge(t, data["v(xdut.run5)"], float(os.environ.get("SIGNOFF_VDD", "5")) / 2)
    if t_run > T_RIPPLE - 40e-6:
        raise measure.MeasureError(f"RUN came at {t_run * 1e6:.0f} us, too late before the ripple")
    return {"psrr_db": 20 * math.log10(ripple / out), "ripple_mv": ripple * 1e3, "out_uv": out * 1e6,
            "tri_cm_track_mv": track * 1e3}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    net_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    hold = folder / "run_hold.vvp"
    done = subprocess.run(["iverilog", "-g2012", f"-Prun_hold.CODE={CODE}", "-o", str(hold),
                           str(ROOT / "benches" / "run_hold.v")],
                          capture_output=True, text=True)
    if done.returncode or not hold.is_file():
        raise BenchError(f"iverilog could not build run_hold: {done.stderr.strip()}")

    networks = resolve_networks(net_text)
    sigmas = mismatch(header, net_text, folder, networks)
    worst = {}
    scaled = net_text
    for cell, pair in networks.items():
        a, b, c = 3 * sigmas[(cell, "a")], -3 * sigmas[(cell, "b")], 3 * sigmas[(cell, "c")]
        worst[cell] = (a, b, c)
        scaled = netlist.scale_integrator(scaled, cell, pair, FB, OUTS, a, b, c)
    (folder / "psrr_cells.spice").write_text(scaled)
    # Two passes (benches/settled.py): the operating point without device bypass, then the transient
    # with bypass from it.
    deck = whole_deck(header, "psrr_cells.spice", hold.name)
    op = settled.operating_point(deck, folder, "psrr_op")
    settled.transient(deck, folder, settled.nodesets(op, deck), "psrr")
    data = measure.read_wrdata(folder / "psrr.dat")
    settled.check_start(op, data)
    values = psrr_figures(data)
    for cell, (a, b, c) in worst.items():
        n = "1" if cell in ("int1_net", "int1") else "3"  # the architecture's names: a, b, c of int1; a3, b3, c3 of int2
        values[f"a{n}_pct"], values[f"b{n}_pct"], values[f"c{n}_pct"] = a * 100, b * 100, c * 100
    values["trim_code"] = CODE
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
    # ---- the model at the same corner, mismatch and ripple ----
    t_model = resource.getrusage(resource.RUSAGE_CHILDREN)
    params, _, _ = model.fit_blocks(folder, header, net_text, os.environ["SIGNOFF_NETLIST"], code=CODE)
    branch_mm = {}
    for cell, (a, b, c) in worst.items():
        n = "INT1" if cell in ("int1_net", "int1") else "INT2"
        branch_mm.update({f"{n}_A": a, f"{n}_B": b, f"{n}_CM": c})
    vdd, _ = model.corner_of(header)
    result = model.model_psrr(folder, params, branch_mm, vdd, code=CODE)
    t_done = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (t_done.ru_utime - t_model.ru_utime) + (t_done.ru_stime - t_model.ru_stime)
    figures = {"model_psrr_db": result["psrr_db"], "model_error_db": abs(result["psrr_db"] - values["psrr_db"]),
               "model_out_uv": result["out"] * 1e6, "model_tri_cm_track_mv": result["track"] * 1e3,
               "thesis_psrr_db": model_fit.psrr_linear(dict(params, **branch_mm), F_RIPPLE),
               "model_cpu_s": cpu}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, settled.SettledError, measure.MeasureError, netlist.NetlistError, KeyError,
            model.BenchError, model_fit.FitError, loopcut.CutError, OSError, subprocess.TimeoutExpired) as error:
        print(f"Error: psrr: {error}")
        sys.exit(1)
