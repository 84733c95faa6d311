# achene-bridge: blocks, ports and conventions

One block a file in `blocks/`, each a hand-written SPICE subcircuit on the SKY130 kit. The top cell
`achene` (`blocks/achene.spice`) holds only instances, wiring and estimated wire loads.

## Conventions

- Devices: `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5`, L >= 0.5 um, called
  as subcircuits (`XMn d g s b sky130_fd_pr__nfet_g5v0d10v5 L=.. W=.. nf=.. ad=.. as=.. pd=.. ps=..`).
  Every MOSFET carries ad/as/pd/ps: for one finger ad = as = 0.29*W um2 and pd = ps = 2*(W + 0.29) um;
  for nf fingers the shared drains halve the area (ad = as = 0.29*W*(nf+1)/(2*nf), pd = ps scaled alike).
  NMOS bodies on VSS (PGND in the bridge), PMOS bodies on their own supply.
- Resistors: `sky130_fd_pr__res_high_po_W` (W = 0p35, 0p69, 1p41, 2p85 or 5p73 only, the widths that the
  kit's Magic generator draws), `l=` in um, body on VSS; about 320 ohm per square. Never res_xhigh_po.
- Capacitors: `sky130_fd_pr__cap_mim_m3_1 W=.. L=..`, about 2 fF/um2, one instance a unit (the kit's
  model ignores `MF=`).
- Matched units (common-centroid R and C) are separate instances. Copies made with `m` share one
  mismatch draw, so `m` is used only where one draw is the right statistics (a DAC bit's cell), and
  then always as `m=N mult=N`: the kit divides the mismatch sigma by sqrt(mult), which `m` alone leaves at 1.
- No ideal source, switch, delay or amplifier inside or between blocks.
- Bias: `bias` sources 10 uA into each block's `IB` pin (off, 0 A, while EN is low); the block ends it in
  a diode-connected nfet to VSS and mirrors what it needs from there.
- Logic levels: 5 V control inputs swing VSS..VDD (from `lsup`); 1.8 V ones VSS..DVDD.
- Differential integrator polarity (both `int1` and `int2`): INP -> R -> SA, INN -> R -> SB, FBP -> Rfb ->
  SB, FBN -> Rfb -> SA, C from ON to SA and from OP to SB; the OTA takes SA as its + input and gives OP as
  its + output. So d(OP-ON)/dt = [(INP-INN)/R - (FBP-FBN)/Rfb]/C, and the loop settles at
  OUTP-OUTN = (Rfb/R)(INP-INN).

## Ports

| cell | ports (in order) | function |
|---|---|---|
| `ota` | VDD VSS IB INP INN OUTP OUTN CMREF | fully differential folded cascode, PMOS input; OUTP-OUTN = A(INP-INN); continuous-time CMFB holds (OUTP+OUTN)/2 at CMREF |
| `ota2s` | VDD VSS IB INP INN OUTP OUTN CMREF | int1's amplifier: fully differential two-stage Miller OTA, PMOS input, first-stage CM self-biased through a resistive midpoint, NMOS common-source second stage; OUTP-OUTN = A(INP-INN), A 74.7-82.5 dB over the corners loaded by int2's R3/R4 (73.7-80.9 dB with the outputs at +-1.5 V a side); continuous-time CMFB holds (OUTP+OUTN)/2 at CMREF; 225 uA at tt with IB; split as `ota2s_core` + `ota2s_cms` (CM sense) like `ota` |
| `trimdac` | VDD VSS IB B0 B1 B2 B3 B4 B5 B6 B7 HALF IOP ION | 8-bit current-steering DAC, differential current into int1's summing nodes: I(IOP) - I(ION) = (code - 128)*ILSB - HALF*ILSB/2, ILSB = 1 uA/256 (+-0.5 uA into 200 k = +-100 mV at the output); HALF high during calibration decisions makes the search round |
| `int1` | VDD VSS IB IBD INP INN VCM FBP FBN RUN BREN RST B0 B1 B2 B3 B4 B5 B6 B7 OP ON | outer integrator: input T-switches (series on while RUN; shunt of R1/R2's outer end to VCM while BREN and not RUN; both open while BREN is low), R1 = R2 = 50 k, Rfb1 = Rfb2 = 200 k, C1 = C2 = 40 pF, RST shorts C1 and C2, `ota2s` with CMREF = VCM, `trimdac` (IB = IBD, HALF = not RUN) into SA/SB |
| `int2` | VDD VSS IB INP INN VH FBP FBN RST OP ON | inner integrator: R3 = R4 = 200 k from int1, Rfb3 = Rfb4 = 200 k from the bridge, C3 = C4 = 33 pF, RST shorts C3 and C4, `ota` with CMREF = VH |
| `trigen` | VDD VSS IB CLK VH TRI | active-RC integrator of the 5 V clock against VH; DC servo to VH, proportional (T-network, 21 kHz crossover) plus integral (active-RC integrator and a transconductor into the summing node), so the mean holds VH within a few mV for clock duties of 45-55 %; while IB is absent the integrator, the servo's integral and the amplifier's second stage are held reset; TRI peaks at the clock edges, Vpp = 0.4*VDD; VH drives gates only |
| `pwmcmp` | VDD VSS IB INP INN OUT | continuous comparator, OUT = VDD while INP > INN; delay <= 30 ns; inputs VH +- 1.2 V at 4.5 V |
| `signcmp` | VDD VSS IB INP INN RUN TRK OUT | correlated double sampling comparator: tracks INP-INN while TRK is high, holds it as TRK falls, and then shows whether INP-INN has risen since (OUT = VDD) or fallen (OUT = 0); calctl strobes OUT into its register at the clock edge that ends the 6th integrate clock; biased off while RUN is high |
| `hbridge` | PVDD PGND INA INB SEL EN VREF OUT | half bridge: follows INA while SEL is low and INB while SEL is high; EN low is a low request ahead of the non-overlap stage; dead time 5-15 ns; Ron <= 0.6 ohm per switch at ss/125 C/4.5 V; its last driver stages run from `gdrail`'s clamped rails (VREF: the bandgap's VBG, about 1.23 V, which drives gates only) |
| `gdrail` (in `hbridge`) | PVDD PGND VREF VBN VGH VGL | gate-drive rails: VGH = min(PVDD, Vc) and VGL = max(PGND, PVDD - Vc), Vc = VREF x 16.5/4 (5.07-5.10 V from the bandgap's VBG at the four corners); at 4.5-5.0 V the pass devices are fully on (the rails sit at PVDD and PGND); biased from hbridge's always-on VBN; with VREF absent (below 0.68-0.91 V) VGH falls back to PVDD |
| `bias` | VDD VSS EN IB1 IB2 IB3 IB4 IB5 IB6 IB7 | self-biased constant-gm reference with start-up; 10 uA out of each IBk while EN is high (held 1-2 us after EN falls) |
| `vcm` | VDD VSS VCM VH | VCM = VDD/2 through 2 x 200 k to the bypassed pin; VH = VDD/2 from a separate, unbypassed divider |
| `lsup` | DVDD VDD VSS A Y | 1.8 V to 5 V level shifter; Y low while DVDD is absent |
| `lsdn` | VDD DVDD VSS A Y | 5 V to 1.8 V level shifter |
| `bgr` | VDD VSS VBG RDY | bandgap reference with the kit's substrate PNP, VBG about 1.23 V, always on while VDD is present (no enable, no IB), own start-up; VBG is a 170 k source for gate loads only; RDY (5 V, high impedance) is high while the core regulates (its amplifier's output V1 within about 24 mV of its operating point) and low while the master branch lacks headroom (VDD below 3.6-3.85 V) or V1 overshoots in the start; undriven in the zero-current state; 16.9 uA at tt |
| `pgood` | VDD VSS DVDD VBG RDY VCM POK VOK REF | supply supervision, always on with VDD, own bias: POK (5 V) high while VDD is above UVLO (4.22-4.24 V rising, 4.00-4.01 V falling over the corners), DVDD is above 1.50 V (1.44 V falling; sensed on a DVDD divider against VBG), RDY is high and VBG is above an nfet threshold, all four held 20 us (12-22 us); VOK (5 V) = POK and VCM within 8.9-11.7 mV of VDD/2 (a private string, VH unloaded); REF = VDD/2 + 4 mV for vcmpre; POK and VOK go to calctl through lsdn, each with a DVDD-gated pull-down; 11-21 uA from VDD, 0.4-0.7 uA from DVDD |
| `vcmpre` | VDD VSS VCM REF OFF | VCM pin precharge while OFF (calctl's BREN) is low: a transconductor, current B x (Ia - Ib) of a pair on VCM and REF, 1.0-1.9 mA at most, fading to zero at REF (settles 3.4-5.2 mV below it); off (OFF high): output gates tied to their rails, the pair still biased (about 10 uA), leakage into the pin |
| `trimref` | VDD VSS IB VBG IOUT | the trim DAC's unit current: IOUT = 2 VBG/RREF into int1's IBD (the DAC's IB diode), RREF = 247 k of res_high_po_2p85 (Rfb's poly and width), so the DAC's step at int1's output, ILSB x Rfb, holds over temperature, supply and the poly's corner; 10.0 uA at tt, 8.3-12.0 uA at the corners (as Rfb moves); biased from IB (the bias block's IB7), off while IB is absent (EN low); VBG drives a gate only; 24.5 uA at tt with IOUT; split as `trimref_core` (feedback gate FB and RREF's top VR as ports, for the loop-gain bench) |

Bias outputs: IB1 int1's OTA, IB2 int2's OTA, IB3 trigen, IB4 pwmcmp (P), IB5 pwmcmp (N), IB6 signcmp,
IB7 trimref (whose IOUT feeds trimdac through int1's IBD).

## pgood: supply supervision and the VCM precharge

`blocks/pgood.spice` and `blocks/vcmpre.spice`, judged by `benches/pgood.sp` (18 project rows,
uvlo_rising to pgood_current, in `signoff/achene.toml`). In the top cell: bgr's VBG and RDY into
pgood, POK and VOK through two lsdn into calctl's pok and vok, REF and calctl's BREN (bren5) into
vcmpre on the VCM pin.

Function. POK needs four conditions, each from its own comparator or flag, and then holds 20 us:
VDD x 7/24 above VBG (UVLO; the tap becomes 7.5/24.5 once good: hysteresis by the comparator's own
output switching half a unit of the divider, with a fast few-mV hysteresis inside the comparator),
DVDD x 14/17 above VBG (16.5 once good), bgr's RDY, and VBG above an nfet's threshold (the
zero-current state, where RDY is undriven). RDY is needed because the bandgap sags below 3.6-3.85 V
of VDD (0.4-1.1 V of VBG at 2-3.5 V of VDD): against a sagging VBG the UVLO tap alone reads a 3 V
supply as good. VBG reaches the comparators through 1 Mohm and 2 pF, so that their swings kick a
local node and not the bridge halves' gate-drive reference. VOK is POK and VCM inside VDD/2 +-10 mV
(taps of a private 2.4 Mohm string; the VH divider stays unloaded; no hysteresis). vcmpre pulls the
pin towards REF (VDD/2 + 4 mV) with at most 1.0-1.9 mA while calctl holds the bridge off (BREN low:
EN low, POK low, or IDLE waiting for VOK), and only ties its output gates to their rails from START
on, RUN included, whatever VCM does then. Tolerance designed to (3 sigma, VBG's mismatch of sigma
1.25 % dominating): 3.8 % of each threshold, so UVLO rising at most 4.40 V and falling at least
3.84 V, DVDD rising at most 1.56 V.

Figures from `signoff sim signoff/achene.toml pgood --corner C --samples 0 -j 1 --out
build/signoff/pg-pgood-C` at each locked corner, schematic, commit 9d04a8c (20-26 CPU-seconds a
corner):

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| UVLO rising / falling (V, 1.5 V/ms ramp) | 4.241 / 4.014 | 4.229 / 4.003 | 4.235 / 3.997 | 4.218 / 3.996 |
| UVLO hysteresis (mV) | 227 | 226 | 238 | 222 |
| VDD when POK reaches calctl, 0.6 ms supply ramp (V) | 4.45 | 4.45 | 4.48 | 4.38 |
| DVDD rising / falling (V) | 1.505 / 1.445 | 1.501 / 1.445 | 1.503 / 1.445 | 1.495 / 1.441 |
| VCM window: edge at leaving / entering (mV from VDD/2) | 10.8 / 9.9 | 9.7 / 8.9 | 9.8 / 8.9 | 11.7 / 11.0 |
| VCM settled (VOK) after VDD arrives, 1 uF from 0 V (ms) | 2.19 | 2.87 | 2.56 | 1.82 |
| precharge's largest current (mA) | 1.48 | 1.01 | 1.16 | 1.95 |
| precharge loop: gm 24 mV off REF (mS), crossover (kHz), phase margin (deg) | 4.9, 0.78, 89.7 | 4.0, 0.64, 89.9 | 4.0, 0.64, 89.9 | 5.9, 0.94, 89.5 |
| precharge off (BREN high): largest current with VCM driven +-20 mV / with 20 kHz ripple (nA) | 3.5 / 6.3 | 3.7 / 6.0 | 204 / 14 | 2.1 / 7.0 |
| VDD / VCM at 20 kHz, precharge off | 25100 | 27500 | 29800 | 21100 |
| POK after VBG's last exit from its 1 % band (us, smaller of a 20 us ramp and the zero-current start) | 14.9 | 21.6 | 20.7 | 11.9 |
| VBG's largest kick when DVDD goes and comes (mV) | 6.0 | 4.8 | 5.4 | 7.6 |
| pgood's supply current, VDD / DVDD (uA) | 14.9 / 0.54 | 11.6 / 0.44 | 10.8 / 0.41 | 20.9 / 0.70 |

Every comparator, POK and VOK switched exactly as often as its stimulus asks (chatter 0); calctl's
inputs stayed below 0.1 uV while VDD was absent, DVDD absent or VBG unsettled. Over 20 mismatch
seeds at tt (`--samples 20`, same commit; the rows judge the nominal runs): UVLO rising 4.17-4.31 V
(sigma 34 mV), falling 3.95-4.07 V, DVDD rising 1.47-1.53 V, the window's edges 7.2-13.2 mV, VCM
settled in 1.7-2.6 ms, chatter 0 on every seed. vcmpre draws about 10 uA off (RUN) and 30 uA on
with VCM at REF (scratch). Not run: extraction (not drawn), noise, the crossings (`make crossings`
now lists the bench), a whole-driver power-up (signoff/pending).

![pgood: the precharge and the UVLO's hysteresis](pgood.png)

`doc/pgood.png`: `python3 scripts/plots.py pgood doc/pgood.png tt=build/signoff/pg-pgood-tt/spec/pgood/tt
ss_cold=... ss_hot=... ff_cold=...` (each corner's run folder of the runs above; the bench writes
pgood_a.dat and pgood_c.dat there). POK rises 20 us after the UVLO's comparator, so 0.03 V above its
threshold on the 1.5 V/ms ramp.

## bgr: bandgap reference

`blocks/bgr.spice`, judged by `benches/bgr.sp` (rows bgr_startup, bgr_temperature, bgr_supply and
bgr_current in `signoff/achene.toml`). In the top cell it feeds the bridge halves' VREF, trimref and
pgood. Three PTAT branches from one
cascoded pfet mirror: Q1 at VA, R1 + eight PNPs at VB, held equal by a pfet-input amplifier whose
tail is a copy of the branch current; VBG = VEB3 + (R2/R1) VT ln 8 with R2/R1 = 9.67 in identical
res_high_po units, so neither the poly's drift nor its corner moves VBG. Its start-up lifts the
amplifier's output until VBG passes an nfet threshold. RDY, its ready flag, compares the amplifier's
output with its load's gate (pgood reads it). Later loads (pgood's UVLO, the trim DAC's
VBG over a res_high_po) need a buffer or another copy of the output branch: VBG itself is R2.

Figures from `signoff sim signoff/achene.toml bgr --corner C --samples 0 -j 1 --out
build/signoff/bgr-C` at each locked corner, schematic (commit 2ef739c's block and bench):

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| VBG at the corner (V) | 1.2357 | 1.2319 | 1.2335 | 1.2299 |
| worst distance from the 27 C value, -40..125 C (%, limit 1.0) | 0.394 | 0.389 | 0.389 | 0.405 |
| change from VDD 4.5 to 5.5 V (%, limit 0.2) | 0.0026 | 0.0016 | 0.0058 | 0.0017 |
| supply current (uA, limit 50) | 16.29 | 11.72 | 17.54 | 15.95 |
| start-up, worst case (us, limit 50) | 2.50 | 3.18 | 4.01 | 1.44 |
| start from the zero-current state / after a 10 us ramp / after a 1 ms ramp (us) | 2.50 / 0.48 / 0 | 3.18 / 1.43 / 0 | 4.01 / 2.03 / 0 | 1.44 / 0 / 0 |
| VBG's highest value during the start (V, reported) | 2.40 | 2.14 | 1.76 | 3.04 |

RDY, added with pgood, draws 0.65 uA more: 16.94 uA at tt, with VBG, its temperature and supply
figures unchanged and the start 2.53 us (`signoff sim signoff/achene.toml bgr --corner tt --samples 0`,
commit 6bb34d6; the other corners not rerun).

ss_cold and ss_hot share the temperature sweep (same process, passives and supply), so their
temperature figure is one run's. Over signoff's five mismatch seeds at tt (`--samples 5`, same
commit) VBG spans 1.216-1.247 V and its temperature figure 0.39-0.46 %; 30 scratch seeds at tt gave
a sigma of 15 mV (1.25 %). The temperature curve is the PNP model's curvature (xti = 5): VBG peaks
near 50 C and falls 0.2-0.4 % towards either end. Not run: extraction (not drawn), crossings, noise,
PSRR above DC, a load other than 1 pF.

![bgr over temperature and its start](bgr.png)

`doc/bgr.png`: `python3 scripts/plots.py bgr doc/bgr.png tt=build/signoff/bgr-tt/spec/bgr/tt
ss_cold=... ss_hot=... ff_cold=...` (each corner's run folder of the runs above; the bench writes
bgr_temp.dat and bgr_start.dat there).

## trimref: the trim DAC's unit current

`blocks/trimref.spice`, judged by `benches/trimref.sp` (rows trim_step_temperature,
trim_step_supply, trim_span_output, trimref_phase_margin, trimref_off and trimref_start in
`signoff/achene.toml`). IOUT = 2 VBG/RREF into int1's IBD, RREF five res_high_po_2p85 units like
Rfb's, so the trim step at int1's output, ILSB x Rfb, is the DAC's ratio times 2 VBG x Rfb/RREF:
the poly's sheet resistance, temperature coefficient and corner cancel, while the current in uA
follows them as Rfb does (8.3-12.0 uA at the corners). A pfet-input amplifier and a
Miller-compensated second stage drive a follower that holds RREF's top at VBG (VBG sees a gate
only); the follower's current is the master of a wide-swing cascoded pfet mirror. Biased from IB
(IB7), off while it is absent. At the four corners (schematic, commit c705e13): the step within
0.62-0.66 % over -40..125 C and 0.03-0.09 % over 4.5-5.5 V, the span 198.1-199.3 mV at the output,
phase margin 84.3-87.1 deg, off current at most 0.40 nA, start 1.35-2.66 us after EN; 24.5 uA at tt
with IOUT. Figures, mismatch seeds and the cold-to-hot run: design notes, "trim reference". Not
drawn; not run at the crossings.

![trim step over temperature](trimref.png)

`doc/trimref.png`: `python3 scripts/plots.py trimref doc/trimref.png tt=RUN ss_cold=RUN ss_hot=RUN
ff_cold=RUN` with each corner's run folder of `signoff sim signoff/achene.toml trimref --corner C
--samples 0` (the bench writes trimref_temp.dat there).
