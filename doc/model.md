# achene-bridge: the real-number model

`model/` holds the driver as real-number SystemVerilog, one module a block, run by Icarus
(`iverilog -g2012`, `vvp`). Its parameters are fitted at each corner from short block decks on the
netlist that signoff gives (benches/model.py, the `model` bench); the `psrr` bench fits the same
parameters in its own run and runs the model at the transistors' mismatch. Every figure below is
from the model or the schematic/extraction as it says, with the command and commit that made it.

## Blocks and their equations

| module | equations (see each file's header) | fitted from (deck) |
|---|---|---|
| `int1` | half circuits R1 = (1-a)R, R2 = (1+a)R, Rfb1,2 = (1-/+b)Rfb, C1,2 = (1-/+c)C at SA, SB; charges q1 = C1(ON - SA), q2 = C2(OP - SB), dq/dt = -i (reset switches RRST); amplifier tau dvd/dt = A0(SA - SB + vos) - vd, tau = A0/(2 pi GBW); CMFB at VCM; swing VSAT; input T-switches (RUN series RSW, BREN shunt RSH, open); the trim DAC into SA/SB; vos = VOS + PSR dVDD + PSRD dVDD/dt; the DAC's supply path DACG dVDD + DACC dVDD/dt | `model_int1.sp`: int1 cut at the OTA's gates (scripts/loopcut.py), A(f) -> A0 (DC) and GBW (the -90 deg stretch); 1 A into SA -> network conductance and C1 with the OTA's output moving; 1 V on VDD at 20 kHz -> PSR, PSRD, DACG, DACC; .noise of the OTA |
| `trimdac` | idiff = ILSB [sum code_k 2^k (1 + E_k) - 128 (1 + EF) - half (1 + EH)/2] | `model_trimdac.sp`: 16 codes (0, 255, every carry) and the half cell; weights by least squares |
| `signcmp` | out = [(inp - inn) - (inp - inn) at trk's fall + VRES] > 0 after TPD; high in RUN | not fitted (defaults; the calibration path for the logic bench) |
| `int2` | as int1 without switches and DAC, a3, b3, c3, CMFB at VH | `model_int2.sp`: cut like int1: A0, GBW; R3 = Rfb3 and C3 from 1 A into SA |
| `trigen` | tri = vh_t + u, du/dt = -KSLOPE (v_clk - vh)/(RC) - f/TAU_P, TAU_F df/dt = u - OFS - f, TAU_TRK dvh_t/dt = vh - vh_t: Vpp = 0.4 KSLOPE VDD (the feed-forward) | `model_trigen.sp`: Vpp and mean over 5 periods; the mean's lag behind VH with 100 mV of 20 kHz on VDD |
| `pwmcmp` | out = (inp - inn > VOS) after TPD_R/TPD_F; crossings interpolated between samples, edges at 1 ps | `model_pwmcmp.sp`: delays at the carrier's 1 V/us (offset folded into them) |
| `hbridge` | request change -> conducting switch off after TOFF, the other on after TDT more; on: PVDD - RON_H i or PGND - RON_L i; both off: dv/dt = -i/COUT clamped at the diodes (VF); the output is the exact mean over each step | `model_hbridge.sp`: Ron at 0.55 A; edges at +-0.3 A: TOFF (the short delays), TDT (the long ones), VF (the excursion) |
| `vcm` | VCM: K_VCM VDD through R_VCM into the board's C_BYP (A = abs(1 + j w R_VCM C_BYP), about 12600 at 20 kHz); VH: K_VH VDD through TAU_VH | `model_vcm.sp`: ratios; R_VCM from abs(VCM/VDD); TAU_VH from VH's phase |
| `achene` | the top cell's wiring; RUN_HOLD = 1 holds calctl's RUN outputs (as benches/run_hold.v), 0 runs rtl/calctl.sv | |
| `tb_achene` | the board: supply through 50 mohm with 10 uF + 10 mohm (PVDD) and 1 uF (VDD); inputs on VCM; 8 ohm + 40 uH | |

Time base: a fixed step, 5 ns (2.5 ns where a comparator's delay is under 10 ns). Each block
advances its states by the step (exact exponentials for the fast and the reset modes) and writes
its outputs by nonblocking assignment, so every block reads the others' values of the step before,
whatever order Icarus wakes them in. The PWM edges are not quantised to the step: the comparators
interpolate each crossing between samples and schedule the edge at its own time plus the delay (1
ps precision), the clock's edges enter the triangle at their exact times, and the bridge's output
is its exact mean over each step, so the pulse areas that the integrators and the load see are
exact. At the triangle's 1 V/us a bare 5 ns step would be 5 mV of comparator input error. What the
step leaves is the one-step lag of each block in the loop: THD+N at tt was 0.0203 % at 5 ns,
0.0188 % at 2.5 ns and 0.0182 % at 1.25 ns (scratch runs of benches/model.py's run_model with tt's
fitted parameters, commit 1683738), converging as the step; 5 ns reads about 15 % high.

## THD+N at 1 kHz and 0.5 W (model bench)

`signoff sim signoff/achene.toml model --corner C --samples 0 -j 1` on commit f9f603f; int1 from
its merged extraction, the other blocks' schematics. thdn_pct is the model's record (every bin from
20 Hz to 20 kHz but the fundamental, one whole period after 0.2 ms) with the input stage's noise
estimate added in quadrature (the model is noiseless: .noise of int1's OTA in its network and its
network's thermal noise, taken to the output through the loop; int2's, the comparators', the
bridge's and the trim DAC's noise are not in it).

| figure (model) | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|
| THD+N, % (thdn_pct) | 0.0202 | 0.0187 | 0.0203 | 0.0221 | 0.1 (stretch 0.03) |
| THD+N of the model's record alone, % | 0.0199 | 0.0184 | 0.0200 | 0.0219 | |
| noise estimate at the output, uV rms | 60.6 | 58.3 | 67.7 | 55.4 | |
| load power, W / gain | 0.497 / 3.989 | 0.497 / 3.987 | 0.496 / 3.985 | 0.497 / 3.989 | |
| int1's OTA: A0 dB / GBW MHz | 81.3 / 11.7 | 80.0 / 11.9 | 74.7 / 8.1 | 82.5 / 16.0 | |
| int1: Rfb kohm / C1 pF | 200.2 / 43.2 | 220.6 / 48.1 | 241.1 / 48.1 | 166.4 / 38.6 | |
| int2's OTA: A0 dB / GBW MHz | 62.5 / 14.9 | 64.1 / 14.9 | 62.0 / 11.1 | 62.5 / 19.8 | |
| int2: R3 kohm / C3 pF | 200.1 / 33.6 | 220.5 / 37.7 | 240.9 / 37.7 | 166.3 / 29.8 | |
| triangle Vpp V / mean - VH mV | 2.037 / -0.3 | 1.520 / 0.1 | 1.400 / 1.9 | 2.981 / -1.3 | |
| comparator delay rise / fall, ns | 14.0 / 14.2 | 13.1 / 12.9 | 15.4 / 15.3 | 12.5 / 13.0 | |
| bridge Ron high / low, ohm | 0.372 / 0.374 | 0.337 / 0.323 | 0.520 / 0.542 | 0.291 / 0.297 | |
| bridge TOFF / dead time ns, VF V | 2.34 / 9.62, 0.97 | 2.20 / 11.14, 1.05 | 2.93 / 12.27, 0.84 | 1.91 / 6.98, 1.04 | |
| trim DAC LSB nA / largest carry LSB | 3.906 / 1.001 | 3.899 / 1.001 | 3.915 / 1.004 | 3.893 / 1.001 | |
| CPU seconds: decks / model | 13.4 / 6.4 | 12.1 / 6.2 | 10.9 / 6.4 | 10.3 / 6.2 | |

The THD+N floor of the model is not harmonic distortion of a transfer curve but the carrier's
intermodulation folded into the band by the loop: the residue grows about linearly with frequency
from the 3rd harmonic (7 uV) to the 19th (270 uV at tt), the skirt of the BD modulation's lines near
twice the carrier that the fed-back ripple of int1 and int2 carries into the comparators. The
triangle's Vpp at ss is the poly and MIM corner's RC (2.5 us x about 1.27), not an error: the model
takes it through KSLOPE, so G_PWM is 2.96 at ss_cold.

## PSRR: the reference's expression, the model and the transistors

"Analysis and Design of Switching Amplifiers for Smartphones", section 3.3.1, writes the
double-feedback amplifier's PSRR as (eq. 3.15)

  PSRR = -20 log( (2/A) x G_PWM G_int2 G_3 / (1 + LG) x (G_1 beta_1a - G_2 beta_2a)/(beta_1b + beta_2b) ),

with A the AC ground's supply attenuation, G_PWM the PWM stage's gain, G_int1,2 the integrators,
G_1..G_4 and beta their branch transfer and feedback factors, LG the loop gain; with the branch
mismatch R1 = (1-a)R_D, R2 = (1+a)R_D, Rfb1,2 = (1-/+b)Rfb, C1,2 = (1-/+c)C_D (eqs. 3.16a-d) the
output error goes as (a + c)s + (a - b)/(Rfb C_D) over the loop gain: a and c of one sign, b of the
other, is the worst polarity, which the psrr bench scales to 3 sigma. Here the AC ground has two
parts: VCM, bypassed (A = 12600 at 20 kHz, so the inputs and int1's CM are quiet), and VH,
unbypassed, on which int2's CM and the triangle ride: the bridge's common mode carries half the
ripple (50 mV), and it is this common mode, through Rfb's and R's mismatch at the summing nodes,
that the networks turn into a differential error.

"small-signal" below is that analysis, generalised to both networks (a, b, c of int1 and a3, b3,
c3 of int2), the amplifiers' one-pole gains, the triangle's lag behind VH, the board's PVDD
network and int1's supply paths, solved as ten linear equations at 20 kHz with the model's fitted
parameters (scripts/model_fit.py, psrr_linear; printed by the psrr bench as thesis_psrr_db). The
model is the time-domain run of model/ at the same parameters and mismatch, inside the same psrr
run. Runs: `signoff sim signoff/achene.toml psrr --corner C --samples 0 -j 1` (build/signoff/
model-psrr3-C): tt on commit f9f603f, whose psrr did not print thesis_psrr_db yet (tt's figure is
psrr_linear on that run's fitted parameters, computed afterwards); ss_cold, ss_hot and ff_cold on
the tree of commit bd932fa (the same model and fits). Transistors: int1's merged extraction and the
other blocks' schematics, both networks' branch passives scaled to 3 sigma (a1 0.053 %, b1 -0.063
%, c1 0.0078 %, a3 0.066 %, b3 -0.058 %, c3 0.0065-0.0066 % at every corner).

| 20 kHz, 100 mV on VDD and PVDD | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| transistors, psrr_db | 64.26 | 55.63 | 66.48 | 61.98 |
| model, model_psrr_db | 63.67 | 65.49 | 66.64 | 61.85 |
| model_error_db (limit 3) | 0.59 | 9.87 (missed) | 0.15 | 0.13 |
| small-signal, dB | 63.47 | 65.30 | 66.53 | 61.54 |
| output at 20 kHz, transistors / model, uV | 61.2 / 65.5 | 165.5 / 53.1 | 47.4 / 46.6 | 79.6 / 80.8 |
| triangle minus int2's output CM, transistors / model, mV | 3.64 / 2.46 | 4.05 / 2.53 | 3.97 / 2.62 | 2.82 / 2.29 |
| CPU seconds: transistor transient (ngspice) / model part | 269 / 12.6 | 256 / 13.6 | 224 / 14.2 | 316 / 14.8 |
| transistors with a 10 ns largest step (scratch), dB | 64.30 | 61.89 | not run | not run |

What the terms are worth at tt (separate runs on commit 1683738's benches, transistors at tt with
one network mismatched at a time, and the model's own split; scratch, not committed): the
driver's output without any mismatch is 64.4 uV at 32 deg on the transistors and 66.2 uV at 32 deg
on the model: the trim DAC's two outputs answer the supply differently even at mid code (436 pA of
difference current for 100 mV at 20 kHz, into Rfb: the model fits it from int1's deck as DACG and
DACC), with the OTA's own path two thousand times smaller. int1's network adds 72 uV (transistors)
against 74 uV (small-signal), int2's 59 against 55; they add at about 90 deg to each other and to
the DAC's part. Without the DAC's path the model read 61.1 dB at tt (3.2 dB from the transistors).

ss_cold is not met. The transistors' 165 uV there is twice the other corners' and is no sum of
parts: split runs at ss_cold (scratch) with no mismatch (71.6 uV at -25 deg), int1's network alone
(34.3 uV at 103 deg) and int2's alone (91.1 uV at -34 deg) do not add up to the full run's. The
carrier-period means of OUTP - OUTN carry 0.46-0.60 mV rms besides the 20 kHz line (tt 0.075 mV),
in bursts of +-1-2 mV over two adjacent periods: the two halves' edges, 0.2-1.5 ns apart at idle,
move by about a nanosecond from period to period, and two ripple periods of that reach the 20 kHz
bin. With the transient's largest step at 10 ns instead of 50 ns the transistors read 61.89 dB
(80.4 uV at 100 deg, the model 53.1 uV at 108 deg: 3.60 dB apart), while tt moved 0.04 dB. The
model is clean (no bursts; 65.50 dB at model steps of 5, 2.5 and 1.25 ns). Whether the jitter is
the circuit's or the solver's is not separated. signoff/pending keeps the row with the bench's
figure (doc/design-notes.md, "model", the three attempts).

## Longer records (make model-records)

`make model-records` (CORNER=tt, the psrr bench's 3-sigma mismatch at tt) on commit bd932fa: the
model bench at tt, then scripts/model_records.py on its fitted parameters; 4.6 CPU-minutes. Model
only: THD+N is the model's record (no noise estimate added; the model bench's estimate at 0.5 W is
61 uV, 0.003 %); the power is the load's own.

| set (W) | load power (W) | gain | THD+N, model (%) |
|---|---|---|---|
| 0.01 | 0.0099 | 3.9885 | 0.0870 |
| 0.03 | 0.0298 | 3.9886 | 0.0963 |
| 0.1 | 0.0994 | 3.9886 | 0.0597 |
| 0.3 | 0.298 | 3.9886 | 0.0282 |
| 0.5 | 0.497 | 3.9886 | 0.0200 |
| 0.7 | 0.696 | 3.9886 | 0.0162 |
| 0.9 | 0.895 | 3.9886 | 0.0141 |
| 1.1 | 1.094 | 3.9885 | 0.0128 |
| 1.2 | 1.193 | 3.9885 | 0.0124 |
| 1.3 | 1.273 | 3.9584 | 1.21 (clipping) |
| 1.4 | 1.332 | 3.9024 | 2.76 (clipping) |

The residue stays within 0.25-0.47 mV rms from 10 mW to 1.2 W (0.40 mV at 0.5 W): the carrier's
intermodulation, so the ratio rises at low power and is within 4 % of the 0.1 % limit at 30 mW
(the specification's row is at 0.5 W). Clipping sets in between 1.19 and 1.27 W at tt, 5 V.
int1's and int2's output swing (VSAT) are the model's defaults, not fitted: the clipping point is
the bridge's and the swing's defaults'.

| ripple (Hz) | model PSRR (dB) | small-signal (dB) |
|---|---|---|
| 100 | 60.72 | 60.70 |
| 200 | 60.71 | 60.70 |
| 500 | 60.71 | 60.70 |
| 1000 | 60.72 | 60.71 |
| 2000 | 60.74 | 60.73 |
| 5000 | 60.89 | 60.88 |
| 10000 | 61.46 | 61.40 |
| 20000 | 63.67 | 63.47 |

Flat below a few kHz, as the reference's eq. 3.16b puts it below its pole: the errors enter at
int1's summing node, where the loop cannot suppress them, and the (a - b)/(Rfb C) term and the trim
DAC's in-phase supply path do not fall with frequency; the (a + c) s term and the networks' phase
lift 20 kHz by 3 dB. Transistor runs at other ripple frequencies were not made.

![THD+N against power and PSRR against frequency, model, tt](model_records.png)
