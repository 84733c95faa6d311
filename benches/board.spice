* board.spice: the application board around achene for the whole-circuit benches (bench fixture,
* not part of the IP). Included by benches/cal.sp, tone.sp, the psrr decks and trim.sp, which add the
* input signal sources VSIGP (icm -> inps) and VSIGN (icm -> inns) and the analysis. The whole-
* driver decks instantiate the top cell on the board's nets themselves,
*   XDUT VDD 0 PVDD 0 DVDD INP INN OUTP OUTN VCM CLK EN MUTE DONE achene
* and trim.sp wires its few blocks to the same nets without it.
*
* Supplies: one 5 V source with 50 mOhm of wiring to each rail and the board's decoupling beside
* the pins (10 uF with 10 mOhm ESR on PVDD, 1 uF on VDD, 100 nF on DVDD), then a zero-volt sensor
* at each pin, so that pin currents are measured. ripple (V peak) at 20 kHz rides on the 5 V
* source from tripple on (psrr). Logic inputs through 50 ohm with 5 ns edges: CLK runs from 1 us
* (high for duty x tclk: DR5's runs at 45 and 55 %),
* EN rises at ten, MUTE low. Inputs through 100 ohm per leg from sources whose common mode is VCM.
* VCM has its off-chip 1 uF bypass. The load is the speaker, 8 ohm + 40 uH, bridge-tied.
* The deck also includes one logic file (benches/logic_calctl.spice or logic_run_hold.spice): the
* model of the top cell's d_cosim instance.

.include $ROOT/blocks/achene.spice

.param dvdd=1.8 tclk=4u duty=0.5 ten=6u ripple=0 tripple=0

VSUP sup 0 dc {vdd} sin({vdd} {ripple} 20k {tripple})
RSPVDD sup pvddb 0.05
CBPVDD pvddb cbp 10u
RBPVDD cbp 0 0.01
VIPVDD pvddb PVDD 0
RSVDD sup vddb 0.05
CBVDD vddb 0 1u
VIVDD vddb VDD 0
VDVDD dvdds 0 {dvdd}
RSDVDD dvdds dvddb 1
CBDVDD dvddb 0 100n
VIDVDD dvddb DVDD 0

CVCM VCM 0 1u
EICM icm 0 VCM 0 1
RINP inps INP 100
RINN inns INN 100

VCLK clks 0 pulse(0 {dvdd} 1u 5n 5n {duty*tclk-5n} {tclk})
RCLK clks CLK 50
VEN ens 0 pwl(0 0 {ten} 0 {ten+5n} {dvdd})
REN ens EN 50
VMUTE mutes 0 0
RMUTE mutes MUTE 50

LSPK OUTP spk 40u
RSPK spk OUTN 8

