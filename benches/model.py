"""model bench (a signoff command bench): the real-number SystemVerilog model (model/), its
parameters fitted from short block decks at this corner, and its THD+N at 1 kHz and 0.5 W.

1. Block decks (benches/model_*.sp) through $SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST, each
   run by settled.run_ngspice (an error, a time step too small or an aborted analysis fails it):
     model_int1    int1 cut at its OTA's input gates (scripts/loopcut.py, as benches/int1.py):
                   the OTA's gain in its network, the summing node's admittance, the OTA's noise
     model_int2    int2 cut likewise: the folded cascode's gain in int2's network
     model_trigen  the triangle's peak-to-peak and mean against VH
     model_pwmcmp  the comparator's delays at the carrier's slope
     model_hbridge the switches' resistance, turn-off and dead time, the body diodes' drop
     model_trimdac the unit step and each bit's weight
     model_vcm     the dividers' ratios and the VCM pin's pole with the board's 1 uF
2. Fits (scripts/model_fit.py, numpy/scipy) into params.svh in the run folder, which the model's
   files include (the folder first on Icarus's include path).
3. The model in Icarus (iverilog -g2012, vvp), model/tb_achene.sv: RUN from time 0 (the hold that
   the transistor benches use, trim code 128), 1 kHz at the amplitude that gives 0.5 W into 8 ohm
   at the nominal gain of 4, 0.2 ms to settle, then one whole period of 1 ms recorded at every
   model step (5 ns, or 2.5 ns where a comparator's delay is under 10 ns: model/pwmcmp.sv).
4. THD+N: every bin from 20 Hz to 20 kHz but the fundamental's, over the whole period (the model's
   carrier, 250 kHz, is a multiple of 1 kHz, so the record is periodic); the model is noiseless,
   so the noise part is an estimate: the input stage's noise from .noise of int1's OTA in its
   network (the header's KLU breaks .noise; the deck runs Sparse) and the thermal noise of its
   network, taken to the output through the loop (scripts/model_fit.py, noise_out_rms), added in
   quadrature. int2's, the comparators' and the bridge's noise are divided by int1's gain in the
   band and are not in the estimate, nor the trim DAC's.
Prints thdn_pct, thd_model_pct (the model's record alone), noise_out_uv, p_out_w, gain, the fitted
parameters, and the CPU seconds of the decks and of the model.
Other benches (psrr) import fit_blocks, write_params and run_model from here.
"""
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import loopcut  # noqa: E402
import model_fit  # noqa: E402
import settled  # noqa: E402

MODEL_FILES = ["trimdac.sv", "int1.sv", "int2.sv", "vcm.sv", "trigen.sv", "pwmcmp.sv", "hbridge.sv",
               "signcmp.sv", "achene.sv", "tb_achene.sv"]
C_BYP = 1e-6          # the board's VCM bypass (benches/board.spice)
R_LOAD, L_LOAD = 8.0, 40e-6
F_SIG, P_OUT = 1e3, 0.5
T_SETTLE_NS = 200e3
CARRIER = 4e-6
RIPPLE, F_RIPPLE, T_RIPPLE_NS, T_MEAS_NS, RIPPLE_PERIODS = 0.1, 20e3, 60e3, 120e3, 2


class BenchError(Exception):
    pass


def corner_of(header):
    """(vdd, temperature in C) from signoff's header."""
    vdd = re.search(r"(?im)^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", header)
    temp = re.search(r"(?im)^\.temp\s+([-+0-9.eE]+)", header)
    if not vdd or not temp:
        raise BenchError("the header gives no .param vdd or no .temp")
    return float(vdd[1]), float(temp[1])


def _cut_deck(deck_name, header, net_text, cell):
    """A deck on a copy of `cell` cut at its OTA's input gates (benches/int1.py's way)."""
    brk, counts = loopcut.cut_cell(net_text, cell, f"{cell}_brk", {"sa": "ga", "sb": "gb"})
    if counts.get("sa", 0) < 1 or counts.get("sb", 0) < 1:
        raise BenchError(f"no gate moved off {cell}'s summing nodes")
    lines = (ROOT / "benches" / deck_name).read_text().splitlines()
    return "\n".join([lines[0], header, brk] + lines[1:]) + "\n"


def _run(deck, folder, name, cpu):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = settled.run_ngspice(deck, folder, name, timeout=600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    errors = [line for line in log.splitlines() if re.match(r"\s*model_\w+ error", line)]
    if errors:
        raise BenchError(errors[0].strip())
    return log


def fit_blocks(folder, header, net_text, cells_path, code=128):
    """Run the block decks in folder and fit the model's parameters: ({define: value}, {figure:
    value} of the fits and the noise estimate, {deck: CPU seconds}). code: the trim code that int1's
    deck holds while it reads the trim DAC's supply path (INT1_DACG, INT1_DACC)."""
    folder = Path(folder)
    vdd, temp = corner_of(header)
    cpu = {}
    p, info = {}, {}
    # ---- int1: OTA gain, summing-node admittance, noise ----
    if not 0 <= int(code) <= 255:
        raise BenchError(f"trim code {code} is not an 8-bit code")
    int1_deck = _cut_deck("model_int1.sp", header, net_text, "int1")
    if int1_deck.count(".param dac_code=128\n") != 1:
        raise BenchError("model_int1.sp has no single .param dac_code=128 line to set")
    int1_deck = int1_deck.replace(".param dac_code=128\n", f".param dac_code={int(code)}\n")
    log = _run(int1_deck, folder, "model_int1", cpu)
    if "model_int1 op ok" not in log:
        raise BenchError("model_int1 printed no operating-point check")
    a = model_fit.read_table(folder / "model_int1_a.dat", 3)
    y = model_fit.read_table(folder / "model_int1_y.dat", 5)
    eo = model_fit.read_table(folder / "model_int1_eo.dat", 2)
    a0, gbw = model_fit.fit_amplifier(a[:, 0], a[:, 1], a[:, 2])
    # the deck's copy of the OTA's gate capacitance (185 fF) is to ground, not C1
    g_sum, c1 = model_fit.fit_network(y[:, 0], y[:, 1] + 1j * y[:, 2], y[:, 3] + 1j * y[:, 4], c_gnd=0.185e-12)
    c_sum = c1 + 0.185e-12
    gain = 4.0  # Rfb/R1: four units against one (two pairs in parallel) of the same 50 k unit
    rfb = (1 + gain) / g_sum
    p.update(INT1_A0=a0, INT1_GBW=gbw, INT1_RFB=rfb, INT1_R=rfb / gain, INT1_C=c1)
    # supply paths at 20 kHz: the OTA's, input-referred, and the trim DAC's difference current at
    # the held code, each as an in-phase part per volt and a part per volt a second (model/int1.sv)
    sup = model_fit.read_table(folder / "model_int1_s.dat", 5)
    w = 2 * math.pi * F_RIPPLE
    a_20k = complex(np.interp(F_RIPPLE, a[:, 0], a[:, 1] * np.cos(a[:, 2])),
                    np.interp(F_RIPPLE, a[:, 0], a[:, 1] * np.sin(a[:, 2])))
    od, sd = complex(sup[0, 1], sup[0, 2]), complex(sup[0, 3], sup[0, 4])
    e_psr = od / a_20k
    i_dac = sd * complex(g_sum, w * c_sum) + 1j * w * c1 * od
    p.update(INT1_PSR=e_psr.real, INT1_PSRD=e_psr.imag / w, INT1_DACG=i_dac.real, INT1_DACC=i_dac.imag / w)
    info.update(int1_psr_uv=abs(e_psr) * 1e5, int1_dac_psr_pa=abs(i_dac) * 1e-1 * 1e12)
    noise = model_fit.noise_out_rms(eo[:, 0], eo[:, 1], a[:, 0], a[:, 1], g_sum, c_sum, gain, temp)
    info.update(int1_a0_db=20 * math.log10(a0), int1_gbw_mhz=gbw / 1e6, int1_rfb_kohm=rfb / 1e3,
                int1_c_pf=c1 * 1e12, noise_out_uv=noise * 1e6)
    # ---- int2: OTA gain ----
    _run(_cut_deck("model_int2.sp", header, net_text, "int2"), folder, "model_int2", cpu)
    a2 = model_fit.read_table(folder / "model_int2_a.dat", 3)
    a02, gbw2 = model_fit.fit_amplifier(a2[:, 0], a2[:, 1], a2[:, 2])
    y2 = model_fit.read_table(folder / "model_int2_y.dat", 5)
    g2, c2 = model_fit.fit_network(y2[:, 0], y2[:, 1] + 1j * y2[:, 2], y2[:, 3] + 1j * y2[:, 4])
    # R3 = Rfb3: the same four 50 k units each
    p.update(INT2_A0=a02, INT2_GBW=gbw2, INT2_R=2 / g2, INT2_RFB=2 / g2, INT2_C=c2)
    info.update(int2_a0_db=20 * math.log10(a02), int2_gbw_mhz=gbw2 / 1e6, int2_r_kohm=2 / g2 / 1e3,
                int2_c_pf=c2 * 1e12)
    # ---- plain decks ----
    plain = {}
    for name in ("model_trigen", "model_pwmcmp", "model_hbridge", "model_trimdac", "model_vcm"):
        deck = settled.expand((ROOT / "benches" / f"{name}.sp").read_text(), header, cells_path)
        plain[name] = _run(deck, folder, name, cpu)
    tri = model_fit.read_table(folder / "model_trigen.dat", 3)
    vpp, mean = model_fit.fit_triangle(tri[:, 0], tri[:, 1], 29e-6, 49e-6)
    k_slope = vpp / model_triangle_vpp(vdd)
    lag = model_fit.fit_tracking(tri[:, 0], tri[:, 1], tri[:, 2], CARRIER, F_RIPPLE, 60e-6, 2)
    p.update(TRI_KSLOPE=k_slope, TRI_OFS=mean, TRI_TAUTRK=lag["tau"])
    info.update(tri_vpp_v=vpp, tri_ofs_mv=mean * 1e3, tri_track_mv=lag["error"] * 1e3 * RIPPLE,
                tri_track_deg=lag["phase_deg"])
    cmp_ = model_fit.read_table(folder / "model_pwmcmp.dat", 3)
    tr, tf = model_fit.fit_comparator(cmp_[:, 0], cmp_[:, 1], cmp_[:, 2], vdd / 2)
    p.update(CMP_TPDR=tr, CMP_TPDF=tf, CMP_VOS=0.0)
    info.update(cmp_tpd_r_ns=tr, cmp_tpd_f_ns=tf)
    hb = plain["model_hbridge"]
    vals = dict(re.findall(r"(?m)^model_hbridge (\w+) = (\S+)", hb))
    try:
        ron_h, ron_l = float(vals["ron_h"]), float(vals["ron_l"])
        currents = [float(vals[f"i{k}"]) for k in (1, 2, 3, 4)]
    except (KeyError, ValueError) as error:
        raise BenchError(f"model_hbridge's figures: {error}") from error
    runs = []
    for k, i_load in zip((1, 2, 3, 4), currents):
        d = model_fit.read_table(folder / f"model_hbridge_{k}.dat", 3)
        runs.append((d[:, 0], d[:, 1], d[:, 2], i_load, k >= 3))
    toff, tdt, vf = model_fit.fit_bridge(runs, vdd)
    p.update(HB_RONH=ron_h, HB_RONL=ron_l, HB_TOFF=toff, HB_TDT=tdt, HB_VF=vf)
    info.update(hb_ron_h_ohm=ron_h, hb_ron_l_ohm=ron_l, hb_toff_ns=toff, hb_tdt_ns=tdt, hb_vf_v=vf)
    dac, step = model_fit.fit_trimdac(plain["model_trimdac"].splitlines())
    p.update(dac)
    info.update(dac_ilsb_na=dac["DAC_ILSB"] * 1e9, dac_step_max_lsb=step)
    vc = dict(re.findall(r"(?m)^model_vcm (\w+) = (\S+)", plain["model_vcm"]))
    try:
        k_vcm, k_vh = float(vc["k_vcm"]), float(vc["k_vh"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"model_vcm's figures: {error}") from error
    hv = model_fit.read_table(folder / "model_vcm.dat", 4)
    r_vcm = model_fit.fit_vcm_pole(hv[:, 0], hv[:, 1], k_vcm, C_BYP)
    tau_vh = model_fit.fit_lag(hv[:, 0], hv[:, 3], F_RIPPLE)
    p.update(VCM_K=k_vcm, VH_K=k_vh, VCM_R=r_vcm, VCM_CBYP=C_BYP, VCM_V0=k_vcm * vdd, VDD0=vdd,
             VH_TAU=tau_vh)
    info.update(vcm_r_kohm=r_vcm / 1e3)
    return p, info, cpu


def model_triangle_vpp(vdd, dt=5e-9, periods=40):
    """The peak-to-peak of model/trigen.sv's triangle with KSLOPE = 1 at this supply (its servo's
    proportional path bends the ramps a little), by the same equations in numpy: KSLOPE is then the
    transistors' Vpp over this."""
    rc, tau_p, tau_f = 2.5e-6, 7.6e-6, 1.66e-6
    n_half = int(round(2e-6 / dt))
    u, f, values = 0.2 * vdd, 0.0, []
    for k in range(periods * 2 * n_half):
        high = (k // n_half) % 2 == 0
        v_clk = vdd if high else 0.0
        u -= dt * ((v_clk - vdd / 2) / rc + f / tau_p)
        f += dt * (u - f) / tau_f
        if k >= (periods - 5) * 2 * n_half:
            values.append(u)
    return max(values) - min(values)


def write_params(params, path, dt_ns):
    """params.svh: every define of model/params.svh, the fitted ones replaced; an unknown name fails."""
    default = (ROOT / "model" / "params.svh").read_text()
    names = re.findall(r"(?m)^`define (\w+) ", default)
    unknown = [k for k in params if k not in names]
    if unknown:
        raise BenchError(f"not a parameter of the model: {unknown}")
    values = dict(params, DT_NS=dt_ns)
    lines = ["// fitted by benches/model.py at this corner", "`ifndef ACHENE_MODEL_PARAMS",
             "`define ACHENE_MODEL_PARAMS"]
    for line in default.splitlines():
        m = re.match(r"`define (\w+) (\S+)", line)
        if m:
            value = values.get(m[1])
            if value is None:
                lines.append(line)
            else:
                if not math.isfinite(float(value)):
                    raise BenchError(f"{m[1]} is not finite")
                lines.append(f"`define {m[1]} {float(value):.10g}")
    lines.append("`endif")
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, params, bench, tag, dt_max_ns=5.0):
    """Build and run the model in folder/tag with params and the bench's defines (TB_*), at a step
    of dt_max_ns or a half, quarter... of it (model/pwmcmp.sv needs 2 steps within its delays);
    returns (the record, DT in s, CPU seconds of iverilog and vvp)."""
    work = Path(folder) / tag
    work.mkdir(parents=True, exist_ok=True)
    tpd = min(params.get("CMP_TPDR", 10.0), params.get("CMP_TPDF", 10.0))
    dt_ns = dt_max_ns
    while 2 * dt_ns > tpd:  # the comparator schedules its edges ahead of the samples
        dt_ns /= 2
        if dt_ns < 0.5:
            raise BenchError(f"a comparator delay of {tpd:.3g} ns needs a model step under 0.5 ns")
    params = dict(params)
    params["TRI_U0"] = 0.2 * bench["TB_VDD"] * params.get("TRI_KSLOPE", 1.0)
    write_params(params, work / "params.svh", dt_ns)
    bench = dict(bench)
    n_rec = bench.pop("RECORD_NS") / dt_ns
    if abs(n_rec - round(n_rec)) > 1e-9:
        raise BenchError("the record is not a whole number of model steps")
    bench["TB_NREC"] = int(round(n_rec))
    lines = [f"`define {k} {v}" if isinstance(v, (int, str)) else f"`define {k} {v:.10g}"
             for k, v in bench.items()]
    lines.append('`define TB_FILE "record.txt"')
    (work / "bench.svh").write_text("\n".join(lines) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    sources = [str(ROOT / "model" / f) for f in MODEL_FILES[:-2]] + [str(ROOT / "rtl" / "calctl.sv")] + \
              [str(ROOT / "model" / f) for f in MODEL_FILES[-2:]]
    done = subprocess.run(["iverilog", "-g2012", "-I", str(work), "-I", str(ROOT / "model"), "-o",
                           str(work / "model.vvp")] + sources, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"iverilog: {done.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", "model.vvp"], cwd=work, capture_output=True, text=True,
                          timeout=1800)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (work / "vvp.log").write_text(done.stdout + done.stderr)
    m = re.search(r"tb_achene: (\d+) records; late comparator edges (\d+) (\d+)", done.stdout)
    if done.returncode or not m:
        raise BenchError(f"the model did not finish its record: {(done.stdout + done.stderr).strip()[-300:]}")
    if int(m[2]) or int(m[3]):
        raise BenchError(f"the comparators placed {m[2]} + {m[3]} edges late: the model's step is too coarse")
    record = model_fit.read_record(work / "record.txt", bench["TB_NREC"])
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return record, dt_ns * 1e-9, cpu


def tone_bench(vdd):
    """The model's tone: 1 kHz at the amplitude that gives P_OUT into the load at a gain of 4."""
    z = abs(complex(R_LOAD, 2 * math.pi * F_SIG * L_LOAD))
    amp = math.sqrt(2 * P_OUT / R_LOAD) * z / 4.0
    return {"TB_VDD": vdd, "TB_RIPPLE": 0.0, "TB_FRIP": 20e3, "TB_TRIP_NS": 0.0, "TB_AMP": amp,
            "TB_FSIG": F_SIG, "TB_TSIG_NS": 0.0, "TB_TMEAS_NS": T_SETTLE_NS,
            "RECORD_NS": 1e9 / F_SIG, "TB_RUN_HOLD": 1, "TB_TRIM": 128, "TB_TEN_NS": 0.0,
            "TB_RLOAD": R_LOAD, "TB_LLOAD": L_LOAD}


def psrr_bench(vdd, code=128):
    """benches/psrr.py's run on the model: inputs at VCM, the trim held at code, 100 mV of 20 kHz on
    VDD and PVDD from 60 us, two whole ripple periods recorded from 120 us."""
    return {"TB_VDD": vdd, "TB_RIPPLE": RIPPLE, "TB_FRIP": F_RIPPLE, "TB_TRIP_NS": T_RIPPLE_NS,
            "TB_AMP": 0.0, "TB_FSIG": F_SIG, "TB_TSIG_NS": 0.0, "TB_TMEAS_NS": T_MEAS_NS,
            "RECORD_NS": RIPPLE_PERIODS * 1e9 / F_RIPPLE, "TB_RUN_HOLD": 1, "TB_TRIM": int(code),
            "TB_TEN_NS": 0.0, "TB_RLOAD": R_LOAD, "TB_LLOAD": L_LOAD}


def model_psrr(folder, params, mismatch, vdd, tag="psrr", code=128):
    """The model's PSRR with the networks' branch mismatch {INT1_A, INT1_B, INT1_CM, INT2_A, INT2_B,
    INT2_CM} (fractions, the thesis's a, b, c of each network): {psrr_db, out (the output's 20 kHz
    amplitude, V), ripple (the VDD pin's, V), track (the 20 kHz part of the triangle minus int2's
    output common mode, V, DR1), cpu (s)}. code: the trim code held in RUN."""
    if set(mismatch) != {"INT1_A", "INT1_B", "INT1_CM", "INT2_A", "INT2_B", "INT2_CM"}:
        raise BenchError(f"the mismatch must name a, b, c of both networks, not {sorted(mismatch)}")
    record, dt, cpu = run_model(folder, dict(params, **mismatch), psrr_bench(vdd, code), tag)
    ripple = model_fit.tone_amplitude(record[:, 1], dt, F_RIPPLE)
    out = model_fit.tone_amplitude(record[:, 0], dt, F_RIPPLE)
    if ripple < 0.5 * RIPPLE or out <= 0:
        raise BenchError(f"the model's ripple ({ripple:.3g} V) or output ({out:.3g} V) is wrong")
    return {"psrr_db": 20 * math.log10(ripple / out), "out": out, "ripple": ripple,
            "track": model_fit.tone_amplitude(record[:, 4], dt, F_RIPPLE), "cpu": cpu}


def main():
    t_start = time.process_time()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells_path = os.environ["SIGNOFF_NETLIST"]
        net_text = Path(cells_path).read_text()
        vdd, _ = corner_of(header)
        params, info, cpu = fit_blocks(folder, header, net_text, cells_path)
        bench = tone_bench(vdd)
        record, dt, model_cpu = run_model(folder, params, bench, "tone")
        v = record[:, 0]
        noise = info["noise_out_uv"] * 1e-6
        ratio, fund = model_fit.thdn(v, dt, F_SIG, noise_rms=noise)
        ratio_model, _ = model_fit.thdn(v, dt, F_SIG)
        i_amp = model_fit.tone_amplitude(record[:, 2], dt, F_SIG)
    except (KeyError, OSError, BenchError, model_fit.FitError, loopcut.CutError, settled.SettledError,
            subprocess.TimeoutExpired) as error:
        print(f"Error: model bench: {error}")
        return 1
    values = {"thdn_pct": ratio * 100, "thd_model_pct": ratio_model * 100, "p_out_w": i_amp ** 2 / 2 * R_LOAD,
              "gain": fund / bench["TB_AMP"], "model_step_ns": dt * 1e9}
    values.update(info)
    values["blocks_cpu_s"] = sum(cpu.values())
    values["model_cpu_s"] = model_cpu
    values["python_cpu_s"] = time.process_time() - t_start
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
