"""The model's longer records (make model-records): THD+N against output power, 10 mW to clipping,
and PSRR against frequency, 100 Hz to 20 kHz, on the real-number model with the parameters that the
model bench fitted at one corner (its run folder's tone/params.svh).

  python3 scripts/model_records.py PARAMS_SVH OUT_DIR [--mismatch a1,b1,c1,a3,b3,c3] [--plot PNG]

THD+N: 1 kHz, 0.2 ms to settle, one whole period, 20 Hz to 20 kHz, the model's record alone (the
noise estimate of the model bench is not added: it is printed there); the input amplitude for each
power at the nominal gain of 4; the power is the load's own (its current's 1 kHz part). PSRR: 100 mV
on VDD and PVDD from 60 us, inputs at VCM, the branch mismatch given (fractions; the psrr bench's
3-sigma values), whole periods of each frequency from 120 us (two above 1 kHz, one below); beside
it the loop's small-signal figure (scripts/model_fit.py psrr_linear). Writes OUT_DIR/thdn.csv and
OUT_DIR/psrr.csv and prints both tables as markdown; a failed point fails the script.
"""
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import model_fit  # noqa: E402

POWERS_W = (0.01, 0.03, 0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.2, 1.3, 1.4)
FREQS_HZ = (100, 200, 500, 1e3, 2e3, 5e3, 10e3, 20e3)


def read_params(path):
    """The defines of a params.svh as {name: float}, without the step and the start phase (the
    bench sets them)."""
    text = Path(path).read_text()
    found = {k: float(v) for k, v in re.findall(r"(?m)^`define (\w+) (\S+)", text)}
    if "INT1_A0" not in found or "VDD0" not in found:
        raise model.BenchError(f"{path} is not a fitted params.svh")
    for key in ("DT_NS", "TRI_U0"):
        found.pop(key, None)
    return found


def thdn_sweep(params, out):
    vdd = params["VDD0"]
    rows = []
    for power in POWERS_W:
        bench = model.tone_bench(vdd)
        bench["TB_AMP"] *= math.sqrt(power / model.P_OUT)
        record, dt, _ = model.run_model(out, params, bench, f"thdn_{power:g}")
        ratio, fund = model_fit.thdn(record[:, 0], dt, model.F_SIG)
        i_amp = model_fit.tone_amplitude(record[:, 2], dt, model.F_SIG)
        rows.append((power, i_amp ** 2 / 2 * model.R_LOAD, fund / bench["TB_AMP"], ratio * 100))
    return rows


def psrr_sweep(params, mismatch, out):
    vdd = params["VDD0"]
    rows = []
    for freq in FREQS_HZ:
        bench = model.psrr_bench(vdd)
        periods = 2 if freq >= 1e3 else 1
        bench.update(TB_FRIP=freq, RECORD_NS=periods * 1e9 / freq)
        record, dt, _ = model.run_model(out, dict(params, **mismatch), bench, f"psrr_{freq:g}")
        ripple = model_fit.tone_amplitude(record[:, 1], dt, freq)
        value = model_fit.tone_amplitude(record[:, 0], dt, freq)
        linear = model_fit.psrr_linear(dict(params, **mismatch), freq)
        rows.append((freq, 20 * math.log10(ripple / value), linear))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("params")
    parser.add_argument("out")
    parser.add_argument("--mismatch", default="0.00053143,-0.00063488,0.000078182,0.00065943,-0.00057884,0.000065522",
                        help="a1,b1,c1,a3,b3,c3 as fractions (default: the psrr bench's 3-sigma values at tt)")
    parser.add_argument("--plot")
    args = parser.parse_args(argv)
    try:
        values = [float(x) for x in args.mismatch.split(",")]
        if len(values) != 6:
            raise ValueError("six values")
    except ValueError as error:
        print(f"Error: --mismatch: {error}")
        return 1
    mismatch = dict(zip(("INT1_A", "INT1_B", "INT1_CM", "INT2_A", "INT2_B", "INT2_CM"), values))
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        params = read_params(args.params)
        thdn = thdn_sweep(params, out)
        psrr = psrr_sweep(params, mismatch, out)
    except (OSError, model.BenchError, model_fit.FitError) as error:
        print(f"Error: model records: {error}")
        return 1
    (out / "thdn.csv").write_text("p_set_w,p_out_w,gain,thd_pct\n" +
                                  "".join(f"{a:g},{b:.5g},{c:.5g},{d:.5g}\n" for a, b, c, d in thdn))
    (out / "psrr.csv").write_text("f_hz,model_psrr_db,linear_psrr_db\n" +
                                  "".join(f"{a:g},{b:.4g},{c:.4g}\n" for a, b, c in psrr))
    print("| set (W) | load power (W) | gain | THD+N, model (%) |\n|---|---|---|---|")
    for a, b, c, d in thdn:
        print(f"| {a:g} | {b:.4g} | {c:.4f} | {d:.4g} |")
    print("\n| ripple (Hz) | model PSRR (dB) | small-signal PSRR (dB) |\n|---|---|---|")
    for a, b, c in psrr:
        print(f"| {a:g} | {b:.2f} | {c:.2f} |")
    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.4))
        ax1.loglog([r[1] for r in thdn], [r[3] for r in thdn], "o-")
        ax1.set_xlabel("load power (W)")
        ax1.set_ylabel("THD+N, model (%)")
        ax1.grid(True, which="both", alpha=0.3)
        ax2.semilogx([r[0] for r in psrr], [r[1] for r in psrr], "o-", label="model")
        ax2.semilogx([r[0] for r in psrr], [r[2] for r in psrr], "--", label="small-signal")
        ax2.set_xlabel("ripple frequency (Hz)")
        ax2.set_ylabel("PSRR (dB)")
        ax2.grid(True, which="both", alpha=0.3)
        ax2.legend()
        fig.tight_layout()
        fig.savefig(args.plot, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
