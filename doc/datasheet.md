# HUTIL datasheet (pre-layout, ASAP7 0.7 V)

HUTIL is a fractional-N clock synthesiser IP for the per-tile clock of a many-tile inference
accelerator. It makes 2.0 to 3.6 GHz from a 250 MHz reference, for voltage and frequency scaling,
on the ASAP7 0.7 V FinFET predictive kit. A banded three-stage ring VCO runs at twice the output
frequency, and a tracking injection-locked ring divider halves it: the divider is a copy of the
VCO's stage and capacitor bank on the VCO's own control lines and band code, so that its
free-running frequency, and with it its lock range, follows the oscillator across every band.
The analog blocks are hand-written SPICE subcircuits; the logic around them is synthesisable
SystemVerilog on the reference clock, with the modulator on the feedback clock.

```
 REF 250M -> PFD -UP/DN-> CP -> LPF (3rd order) -VCTRL-+-> VCO 4.0-7.2 GHz -VINJ-> ILFD /2 -OUT2-+-> OUTBUF -> tile clock tree
             ^ rst          ^ hold, fast, trim  ^ pre,fast  +--------------------> (tracks)           |
             |                                       BAND[4:0] ---------------> VCO + ILFD           |
             +--FB <--------- MMD /M (7..16 in use, 4..31 possible) <---------------------------------+
                               ^ M[4:0] from the MASH 1-1 modulator (clocked by FB)
```

The output frequency is f_out = N f_ref with N = 8.0 to 14.4; the VCO runs at f_vco = 2 f_out =
4.0 to 7.2 GHz, and the MMD divides OUT2 by M = N_int + y, y = -1 to 2 from the modulator.

Nothing is extracted: ASAP7 draws no analog layout, so every block is simulated as its schematic
netlist with junction areas and an estimated wire load on every net (cwire, 0.15 fF at the
corners). Every figure in this datasheet names the run that made it: a bench (`signoff sim
signoff/hutil.toml BENCH --corner C`), its corner and temperature, and whether it comes from
transistors, from behaviour fitted to transistor benches, or from the loop model. R1 to R30 and
W1 to W11 name findings of the Design review.

## Blocks

| block | cell or module | function |
|---|---|---|
| bias | hutil_bias | reference current that goes as 1/R, the bias lines, and the mid-supply vmid |
| PFD | hutil_pfd | tri-state phase-frequency detector of static flip-flops, held in reset by rst_n |
| charge pump | hutil_cp | steered current sources with a trim code, a 6-bit calibration code and a fast gear, UP balanced against DN on the real sources; hold drives the filter to vmid |
| filter | hutil_lpf | passive third-order filter with fast-gear and precharge switches |
| VCO | hutil_vco | current-starved three-stage ring with a V-to-I and a binary capacitor bank of 32 bands |
| tracking divider | hutil_ilfd | a half-width copy of the VCO's ring on the VCO's bias lines and band, injection-locked by the VCO |
| MMD | hutil_mmd | divides OUT2 by the modulus on its pins, retimed once a cycle |
| output buffer | hutil_outbuf | tapered inverter chain into the tile clock tree |
| comparator | hutil_cmp | clocked comparator (StrongARM latch and SR latch); in hutil_top it decides the pump's calibration (cref against csense); the second, for VCTRL against vmid, comes with background tracking |
| modulator | hutil_mash11 | MASH 1-1 with a 16-bit fraction, clocked by FB |
| logic | hutil_ctrl and its modules | registers, sequencer, band search, band and trim tables, lock detector and the charge pump's calibration on REF; the modulus on FB |

Design of the blocks gives each block's circuit, sizes and timing.

## Ports and pins

### Analog top (hutil_top)

hutil_top wires the eight blocks and puts the estimated wire load on each net between them. The
logic drives its control pins through real gates; the benches drive them through kit inverters.

| pin | direction | domain | function |
|---|---|---|---|
| vdd, vss | supply | - | 0.7 V +-5 % and ground, for every block |
| en | in | REF, static | 1 enables the bias, the VCO and the divider |
| ref | in | REF | the 250 MHz reference, into the PFD |
| pfd_rst_n | in | REF | 0 holds the PFD in reset: no UP or DN |
| mmd_rst_n | in | REF | 0 holds the MMD in reset and FB low (reset and release: Design of the blocks, hutil_mmd) |
| hold | in | REF | 1 steers both pump currents into the dummy branch and drives the filter's input to vmid |
| pre | in | REF | 1 shorts R1 and R3, so that hold precharges C1 and C3 as well |
| fast | in | REF | 1 is fast gear: four times the pump current, one half of R1 shorted |
| trim0..trim2 | in | REF, static | the charge pump's current code |
| cal0..cal5 | in | REF, static | the charge pump's calibration code, multiplying the trim; larger is more current |
| calen | in | REF | with hold high, 1 draws the pump's DN current through its calibration resistor into csense |
| calclk | in | REF | the calibration comparator's clock: it decides at calclk's rise |
| icmp | out | REF | the calibration comparator's decision: 1 when the pump's current is too large |
| b0..b4 | in | REF, static | band code of the VCO's and the divider's banks; 0 is the fastest band |
| m0..m4 | in | FB | the MMD's modulus, taken with one cycle of latency (Design of the blocks, hutil_mmd) |
| fb | out | FB | the MMD's output, OUT2 / M: into the PFD, and out to the logic's fb_clk |
| vctrl | out | analog | the control voltage of the VCO and the divider, for observation |
| vco | out | 4.0 to 7.2 GHz | the VCO's output, which injects the divider, for observation |
| out2 | out | 2.0 to 3.6 GHz | the divider's output into the MMD and the output buffer, for observation |
| clkout | out | 2.0 to 3.6 GHz | the output buffer's drive into the tile clock tree |

### Logic top (hutil_ctrl)

| port | width | direction | domain | function |
|---|---|---|---|---|
| ref_clk | 1 | in | REF | the reference: clocks the registers, sequencer, band search, band table and lock detector |
| fb_clk | 1 | in | FB | FB: clocks the modulator and the FB edge counter |
| rst_n | 1 | in | asynchronous | 0 resets all; the REF side leaves reset on the second REF edge after it rises |
| reg_addr | 4 | in | REF | register address |
| reg_wdata | 16 | in | REF | write data |
| reg_we | 1 | in | REF | 1 for one REF cycle writes reg_wdata to reg_addr |
| reg_rdata | 16 | out | REF | the register addressed one REF cycle before |
| pfd_up, pfd_dn | 1 each | in | asynchronous | the PFD's UP and DN for the lock detector, taken at REF's falling edge and then through two REF flops; hutil_top has no pin for them |
| band | 5 | out | REF | to b0..b4 |
| icp_trim | 3 | out | REF | to trim0..trim2: the band-to-trim table's code for the band on the pins |
| en, hold, pre, fast, pfd_rst_n, mmd_rst_n | 1 each | out | REF | to the pins of the same names, from the sequencer |
| m | 5 | out | FB | to m0..m4: the modulus (column M of the sequencer's table) |
| locked | 1 | out | REF | STATUS.LOCKED |
| cal_fail | 1 | out | REF | STATUS.CAL_FAIL |
| irq | 1 | out | REF | the IRQ flags enabled by CTRL.IRQ_EN, ORed and registered |
| icmp | 1 | in | asynchronous | the charge pump's calibration comparator (hutil_cmp), decided at cal_clk's rise and held for its period: 1 when the pump's current is too large; taken through two REF flops |
| icp_cal | 6 | out | REF | the charge pump's magnitude code, which multiplies icp_trim's current; larger is more current (Sequencer, the pump's calibration) |
| cal_en | 1 | out | REF | 1 while the pump's calibration runs: only in SEARCH, with hold high; icp_trim is then 4 |
| cal_clk | 1 | out | REF | the calibration comparator's clock: one rise a step, high two REF cycles, low when idle (a flop's output) |

In reset the outputs are en 0, hold 1, pre 0, fast 0, pfd_rst_n 0, mmd_rst_n 0, band 0, m 8,
icp_trim 4, icp_cal 32, cal_en 0 and cal_clk 0; from the first REF edge after the REF side leaves
reset, icp_trim is band 0's code. hutil_top has no pins yet for icmp, icp_cal, cal_en and cal_clk
(the charge pump that takes the code and its comparator are not on this revision); the loop model
feeds icmp.

## Registers

Sixteen 16-bit registers on REF. A write takes effect on the REF edge that samples reg_we; a read
returns the register one REF cycle after its address. Bits not listed read 0, and writes to
read-only registers are ignored. Reset values are those of the RTL (hutil_regs, hutil_bandtable
for the band table and the trim codes, and hutil_ctrl for the pump's code).

| addr | register | bits | field | access | reset | function |
|---|---|---|---|---|---|---|
| 0x0 | CTRL | 0 | START | write 1 | - | take N_INT and FRAC and start with a band search |
| | | 1 | HOP | write 1 | - | take N_INT and FRAC and hop on the stored band |
| | | 2 | TABLE_CAL | read/write | 0 | with START, search every stored channel again before the channel taken |
| | | 3 | RERUN | read/write | 0 | on loss of lock, search again at the N in use |
| | | 4 | STOP | write 1 | - | return to IDLE; wins over START and HOP in the same write |
| | | 11:8 | IRQ_EN | read/write | 0 | enables of the IRQ flags, bit for bit |
| 0x1 | N_INT | 7:0 | N_INT | read/write | 8 | integer part of the next N |
| 0x2 | FRAC | 15:0 | FRAC | read/write | 0 | fractional part of the next N, times 65536 |
| 0x3 | BAND_OVR | 4:0 | BAND | read/write | 0 | band used in place of the search and the band table |
| | | 13:8 | PUMP | read/write | 12 (the nominal die's code at tt) | the charge pump's code used in place of its calibration; at reset the code the nominal die calibrates to (bench model at tt), so an override written without a code runs the pump at its nominal current (at 32 it ran 48/28 = 1.71 times it: the current goes as 16 + code) |
| | | 14 | PUMP_ENABLE | read/write | 0 | 1 puts PUMP on icp_cal at once and skips the pump's calibration |
| | | 15 | ENABLE | read/write | 0 | 1 uses BAND |
| 0x4 | TABLE_IDX | 3:0 | ENTRY | read/write | 0 | band table entry on TABLE_DATA |
| | | 4 | WORD | read/write | 0 | 0: VALID, BAND and N_INT; 1: FRAC |
| 0x5 | TABLE_DATA | 15, 12:8, 4:0 | VALID, BAND, N_INT (word 0) | read/write | 0 (all 16 entries empty) | a stored channel and its band, referred to the conditions of its search |
| | | 15:0 | FRAC (word 1) | read/write | 0 | the stored channel's fractional part |
| 0x6 | CAL_TOL | 9:0 | CAL_TOL | read/write | 72 (7.0 %) | largest miss of the chosen band's count from the target, in 1/1024 of the target |
| | | 15:10 | PUMP_SETTLE | read/write | 32 (128 ns) | REF cycles from a change of the pump's code to the comparator's clock, each step of its calibration; 0 acts as 1 |
| 0x7 | TRIM | 15 | WRITE | write | - | 1 stores CODE for BAND in the band-to-trim table |
| | | 12:8 | BAND | read/write | 0 | band whose code is written, and read back on bits 2:0 |
| | | 2:0 | CODE | read/write | bands 0 to 2: 2; bands 3 to 31: 1 | the charge pump's trim code on that band |
| 0x8 | PRECHARGE | 7:0 | COLD | read/write | 96 | REF cycles of precharge before a search |
| | | 15:8 | HOP | read/write | 16 | REF cycles of precharge in a hop |
| 0x9 | CLOSE | 5:0 | WAIT | read/write | 16 | REF cycles of the close, with the MMD in reset (2 at least) |
| | | 15:8 | FAST | read/write | 125 | REF cycles of fast gear after the close |
| 0xA | STATUS | 0 | LOCKED | read | 0 | the sequencer is in LOCKED and the lock detector holds lock |
| | | 1 | CAL_DONE | read | 0 | the last search found a band for the N in use |
| | | 2 | CAL_FAIL | read | 0 | a search missed CAL_TOL, lock failed after the retries, or PUMP_FAIL |
| | | 3 | RANGE_ERR | read | 0 | the last START or HOP was refused: N outside 8.0 to 14.4 |
| | | 8:4 | BAND | read | 0 | band on the pins |
| | | 12:9 | STATE | read | 0 | sequencer state (table below) |
| | | 14:13 | ATTEMPTS | read | 0 | retries since the last START or HOP |
| | | 15 | PUMP_FAIL | read | 0 | the last calibration of the pump ended out of the code's reach (63 still too small, or 0 still too large); cleared by START |
| 0xB | IRQ | 0, 1, 2, 3 | LOCK, LOSS, FAIL, RANGE | read, write 1 to clear | 0 | events; an event in the cycle of a clear wins; FAIL on entry to FAIL and when PUMP_FAIL is set |
| 0xC | DRIFT | 5:0 | DRIFT | read | 0 | band in use less the stored band of the channel in use, two's complement |
| | | 12:8 | FOUND | read | 0 | band of the last search |
| 0xD | COUNT | 7:0 | CHOSEN | read | 0 | FB edges in 64 REF cycles at M = 8 on the chosen band |
| | | 15:8 | OTHER | read | 0 | the same on the other of the two nearest codes |
| 0xE | N_TAKEN_INT | 7:0 | N_TAKEN_INT | read | 8 | integer part of the N in use |
| | | 13:8 | PUMP_CODE | read | 12 (the nominal die's code at tt) | the charge pump's code on icp_cal: the last calibration's result, a trial code while it runs, or BAND_OVR.PUMP; before the first calibration the nominal die's code, so the pump runs its nominal current (the search's first trial is still 32) |
| 0xF | N_TAKEN_FRAC | 15:0 | N_TAKEN_FRAC | read | 0 | fractional part of the N in use |

A write to CTRL also writes TABLE_CAL, RERUN and IRQ_EN, so a START or HOP carries them. START or
HOP takes N_INT and FRAC as one value when N is 8.0 to 14.4 (N_INT 8 to 13, or 14 with FRAC up to
26214); otherwise the request is refused, RANGE_ERR and the RANGE flag are set and the N in use is
kept. A search at a new channel stores its band, less DRIFT, in the first empty entry, or in turn
when all 16 are full.

CAL_TOL is 7.0 % because the binary bank's mid-window steps reach 13.5 % at ss, so a reachable
target can lie 6.8 % from the nearer band, which reaches 7.7 to 8.1 % either way (bench vco, ss,
125 C). PRECHARGE.COLD covers the charge pump's settling after en and CLOSE.WAIT its settling after
hold at every corner (cp_settle_en_ns and cp_settle_hold_ns, bench model). The trim codes are those
that `make trim-codes` chose from bench model's parameter files: on each band, the code whose
linear-loop bandwidth over the band's window lies nearest 6 MHz.

All sixteen addresses were in use when the charge pump's magnitude code came, so its fields took
spare bits of the registers nearest in purpose: its override beside the band's (BAND_OVR), its
step time beside the search's tolerance (CAL_TOL), its failure in STATUS and the code in use beside
the N in use (N_TAKEN_INT). Bits 13:8 of N_TAKEN_INT read 0 before; software that compares that
register whole must take bits 7:0.

## Sequencer

The sequencer (hutil_seq) registers every pin from its next state, so each pin changes on a REF
edge without glitches. M is 8 until the loop closes; from the close it is the loop's: first
moduli that place FB's first edges near REF's, then the modulator at the N taken.

| state (STATUS.STATE) | en | hold | pre | fast | pfd_rst_n | mmd_rst_n | M | exit |
|---|---|---|---|---|---|---|---|---|
| IDLE (0) | 0 | 1 | 0 | 0 | 0 | 0 | 8 | START or HOP: PRECHARGE |
| PRECHARGE (1) | 1 | 1 | 1 | 0 | 0 | 1 | 8 | after PRECHARGE.COLD: SEARCH, or CLOSE on BAND_OVR.BAND when BAND_OVR.ENABLE is set |
| SEARCH (2) | 1 | 1 | 0 | 0 | 0 | 1 | 8 | search done within CAL_TOL and the pump's calibration ended: CLOSE, the band stored; beyond CAL_TOL: FAIL |
| CLOSE (3) | 1 | 0 | 0 | 0 | 0 | 0 | loop's | after CLOSE.WAIT: FAST |
| FAST (4) | 1 | 0 | 0 | 1 | 1 | 1 | loop's | after CLOSE.FAST: ACQUIRE |
| ACQUIRE (5) | 1 | 0 | 0 | 0 | 1 | 1 | loop's | lock: LOCKED; no lock 999 REF cycles (4 us) after FAST began: REARM, ATTEMPTS + 1, or FAIL after two retries |
| LOCKED (6) | 1 | 0 | 0 | 0 | 1 | 1 | loop's | loss of lock: the LOSS flag, then REARM when RERUN is set, else LOCKED until lock returns |
| HOP (7) | 1 | 1 | 1 | 0 | 0 | 1 | the last channel's | after PRECHARGE.HOP: CLOSE |
| REARM (8) | 1 | 1 | 0 | 0 | 0 | 0 | 8 | after 2 REF cycles: PRECHARGE |
| FAIL (9) | 0 | 1 | 0 | 0 | 0 | 0 | 8 | START or HOP: PRECHARGE |

A request acts in every state: STOP goes to IDLE; START goes to PRECHARGE from IDLE, FAIL,
PRECHARGE or SEARCH, and through REARM from the others; HOP with the loop closed (FAST, ACQUIRE,
LOCKED) goes to HOP when BAND_OVR.ENABLE is set or the channel is in the band table, and through
REARM to a search otherwise; HOP with the loop open acts as START. mmd_rst_n and pfd_rst_n rise on
one REF edge, at the end of CLOSE.

The band search counts FB at M = 8 with the loop held. It is binary from the most significant
bit: a trial code keeps its bit while the count is above the target (a higher code is a lower
frequency), over 32 REF cycles for bits 4 and 3 and 64 for the others, each after 6 REF cycles of
settling. One more 64-cycle window on the neighbouring code toward the target follows, and the
nearer of the two codes is chosen, the first on a tie. The lock detector counts FB over windows
of 32 REF cycles from FAST on: a window is good when it holds 31 to 33 FB edges and UP or DN is
high at none of its REF falling edges. Eight good windows in a row give lock, and two failing
windows in a row lose it.

**The pump's calibration** (hutil_cpcal) runs beside the band search, in the first SEARCH after
each START (and after reset), so that it costs no start-up time. With hold high, cal_en high and
icp_trim at 4 (80 uA), the pump's current flows through the calibration resistor into the
comparator, and a successive approximation finds icp_cal from the most significant bit: each step
sets its bit, waits CAL_TOL.PUMP_SETTLE REF cycles (32, 128 ns), raises cal_clk for two REF cycles,
reads icmp two REF edges after that through two flops, and keeps the bit when icmp is 0 (the
current not too large). The result is the largest code whose current is not above target, one step
below it at most. A step takes PUMP_SETTLE + 4 REF cycles and there are six, 216 REF cycles
(0.86 us) at the reset value, and a seventh at code 0, whose own decision the six do not make (1.01 us).
The band search holds SEARCH for 360 REF cycles (1.44 us; the cold start at 14.4 in
tb/hutil_ctrl_tb.sv), so at the reset value the calibration ends first and the cold starts of bench
logic take as long as before it (2.23 and 2.45 us at N = 8.0 and 14.4). SEARCH waits for the
calibration's end when PUMP_SETTLE is larger: at 63 it lasted 403 REF cycles (the same bench). The
result holds until the next START: a HOP, a HOP's search, a retry after ACQUIRE's time-out and a
search again after loss of lock keep it. A STOP, START or HOP that ends SEARCH early aborts it on
that REF edge: cal_en and cal_clk fall, icp_cal returns to the last result (12, the nominal die's code at tt, after reset), and
the next SEARCH calibrates again. BAND_OVR.PUMP_ENABLE puts BAND_OVR.PUMP on icp_cal at once and
skips the calibration; with BAND_OVR.ENABLE there is no SEARCH, so the pump runs on the last
result.

A die beyond the code's reach is not clamped silently: when the code ends at 63 with icmp still 0,
or at 0 with icmp still 1 on code 0's own decision, STATUS.PUMP_FAIL and with it STATUS.CAL_FAIL
and the cal_fail pin are set, and the IRQ flag FAIL rises. The loop still closes on the end code:
its current is the nearest the code can give, so the loop runs at the channel with its bandwidth
off by what the code could not correct, and ACQUIRE and the lock detector judge it as on any die.
locked and cal_fail can then be high together; PUMP_FAIL holds, with the code, until the next
START.

On transistors with hutil_cmp deciding (`make cp-cal-tr`) the search runs as described (six
steps in 216 REF cycles) and ends on the code the rule finds on the nominal die at tt, ss and
ff (12, 10, 12), on drawn die 1 at ss one step below the code cp seeds' ladder gives it (16
against 17; Results, The pump's calibration with the logic in the loop).

## Modes

**Normal operation.** Software writes N_INT and FRAC, then START. The sequencer enables the analog
part and precharges the filter to vmid with the pump held, searches the band by counting FB with
the loop held while the pump's magnitude code is calibrated, stores the band for the channel,
closes the loop with the MMD and the PFD leaving reset together, runs fast gear, and waits for
lock. The charge pump runs at the band-to-trim code of the band on the pins, times its calibrated
magnitude code.

**Fast gear.** For CLOSE.FAST REF cycles after each close, fast raises the pump current four
times and shorts one half of R1, so the loop pulls in from the precharged VCTRL on a wider
bandwidth; normal gear then holds the loop's specified bandwidth.

**Hop.** HOP with a new N while the loop is closed precharges VCTRL to vmid for PRECHARGE.HOP REF
cycles on the channel's stored band plus DRIFT, and closes the loop again without a search; a
channel with no stored band gets a full search. Every search at a stored channel updates DRIFT,
so the stored bands stay referred to the conditions of their own searches, and a hop follows the
supply and temperature since. START with TABLE_CAL set searches every stored channel again first.

**Band override.** With BAND_OVR.ENABLE set, START closes the loop on BAND_OVR.BAND after the
precharge, with no search, and HOP uses that band in place of the band table.

**Pump override.** With BAND_OVR.PUMP_ENABLE set, icp_cal is BAND_OVR.PUMP from the next REF edge
and no calibration runs; clearing it returns icp_cal to the last calibration's result.

**Loss of lock.** Two failing lock windows set the LOSS flag. With RERUN set the sequencer searches
again at the N in use; otherwise it stays in LOCKED, and STATUS.LOCKED returns with lock.

## Design of the blocks

This chapter gives each block's circuit, sizes and timing. Device sizes, currents and component
values are the netlists'; every measured figure names its run.

### Junctions

tools/junctions.py writes every transistor's junctions from its nfin by the kit's design rules: a
27 nm fin pitch, and 34 nm of source or drain beside each gate (the 54 nm gate pitch less the 20 nm
gate, whatever the device's length). So ASEJ = ADEJ = nfin x 27 nm x 34 nm and PSEJ = PDEJ = nfin
x 27 nm + 2 x 34 nm, the edges away from the gate, whose own edge BSIM-CMG counts through CJSWGS,
left at 0. Each device line is one finger with its own regions. The kit's cards set no CJS or CJSWS,
so BSIM-CMG's defaults act: 5e-4 F/m^2 and 5e-10 F/m, or 0.26 fF on a 16-fin drain at zero bias,
nearly all sidewall. With `--check`, the tool fails on a line that breaks the rule.

### Bias (hutil_bias)

Iref = (vdd/2) / R with R = 41 k {rscale}: an amplifier (A1) holds the top of R at vdd/2, from a
resistor ratio, by moving vbp, the reference PMOS's gate line. The charge pump mirrors Iref and the
filter's resistors scale with the same {rscale}, so Icp x R1 holds over the resistor spread. The
outputs are vbp (8.5 uA in 8 fins of pmos_lvt), vbn (an NMOS diode, 8.5 uA in 9 fins) and vmid =
vdd/2 from a follower (A2, 2 pF on the line) for the charge pump's hold buffer. With en low, vbp
goes to vdd, vbn and vmid to vss, and only leakage flows. At start-up a one-fin switch shares vbp's
charge with vbn, which turns on A1's tail. The start-up ends by time: su = NOR(tq, enb), and tq
rises once a timer (185 k {rscale} into 100 fF {cscale}) has run from the bias's first current;
then the switch's gate sits a vbn below its source and it takes no current. The timer is held
reset while a dead-bias detector (node dk) is high, and for about 5 ns after it falls (node lq: a
node emptied by dk and refilled through 250 k {rscale} into 30 fF {cscale}, then an inverter), so
that every detection, however short, empties the timer and is followed by its whole period. The
detector is high while 16 one-fin copies of vbn's diode carry less than 1/40 of their share of Iref
(1.8 M from vdd against them; a second 1.8 M joins while the timer is reset, so a start-up ends
only at twice the current that starts one), or while 8 one-fin copies of the reference PMOS carry
less than about Iref/10 (into 300 k {rscale}; their node gates a 2-fin switch under vbn's copies). These see
a lost vbp at once, where vbn falls through its diode for hundreds of ns. So a bias that collapses
with en high, at once or slowly, gets one start-up pulse that lasts while it is dead and the
timer's whole period after, and starts again. The reference PMOS, its copy and vbn's diode are
one-fin lines, so that the detector's margin holds on every die. No edge inside the bias is fast:
su and lq carry 20 and 10 fF, so that they rise over 1 and 0.2 to 0.4 ns, and the rest move at the timers'
pace. Bench model runs hutil_bias alone under 25 mV on every line, seeds 1 to 16 at -40 and 125 C,
at tt (benches/bias_seeds.py): Iref present and the switch off 300 ns after en on every die; then
in the same run vbp held at vdd for 100 ns with vbn free (a slow collapse), after which each die
must give exactly one full start-up pulse (the timer's period at en or more after the detector
lets go) and Iref back within 1 % of its value before; and a clamped bias restarting on nominal
devices (figures bias_startup_failures, bias_slow_restart_failures, bias_slow_restart_ns and
bias_restart_failures).

Development runs of bench bias_seeds (benches/bias_seeds.py through its start, finish and emit,
on the netlist signoff writes, two runs at a time) on the bias of this section:

| figure | tt | ss | ff |
|---|---|---|---|
| bias_startup_failures (of 32) | 0 | 0 | 0 |
| bias_slow_restart_failures (of 32) | 0 | 0 | 0 |
| bias_slow_restart_ns (worst; target 100) | 82.29 | 128.6 | 48.65 |
| bias_restart_failures (of 2) | 0 | 0 | 0 |
| timer's period at en, ns (32 dies) | 17.6 to 21.8 | 26.1 to 33.1 | 11.2 to 13.6 |
| Iref's return after the slow collapse, ns, -40 C / 125 C | 35.1 to 82.3 / 32.0 to 77.0 | 57.0 to 128.6 / 47.8 to 125.8 | 22.0 to 48.6 / 20.3 to 45.5 |

At ss the return passes 100 ns on 6 of the 32 dies (105 to 129 ns): the timer's RC is 1.44 times
the typical one there, and Iref overshoots up to 1.6 times while the start-up switch stays on.
The bias before this start-up fails the slow collapse in the same bench (seed 1, tt: at -40 C one
pulse of 9.1 ns after the detector against its timer's 16.7 at en, at 125 C none, and Iref not back
at either). Bench model's own decks on this bias (development runs of its hold and bias decks and
its cp_dc sweep, against the bias before on the same machine): the pump's settling after en
214.9 ns at tt (was 218.2), 336.9 at ss (338.5), 115.3 at ff (117.6); held VCTRL's error
1.28 to 1.36 mV at tt (1.28 to 1.37), 2.72 to 3.25 at ss (3.74 to 4.34), 1.86 at ff (1.86); the
bias's settling, Iref's error and the start-up switch's current within 0.1 ns, 0.0003 % and
0.0003 pA of before; settling after hold at ss 39.9 ns (42.3); the pump's DC currents within
2.3 nA at tt. The bias's supply current grows by pk's 0.7 V / 300 k, about 2.3 uA (1.6 uW at tt),
not yet in the power table below.

### Phase-frequency detector (hutil_pfd)

Each side is a D = 1 master-slave flip-flop of two NAND set-reset latches: the master a is set while
the clock is low and cleared by rn; the slave q is set by the clock and a, and cleared by r. When
both q are high, rb = NAND(uq, dq) falls, r = NAND(rb, rst_n) rises and clears both slaves directly
(an AOI pull-down), and rn = not r clears the masters and blocks the set paths; rst_n low holds r
high, so up = dn = 0. The overlap pulse of up and dn is this three-gate loop's delay (pfd_reset_ps,
bench model), within which the charge pump's switches must turn fully on, so that there is no dead
zone. The logic is lvt at minimum length, which spreads the pulse less over the corners than rvt;
the two rb pull-down devices are rvt and set the pulse's floor, at ff, -40 C. Each q reaches up
through two inverters and upb through an always-on transmission gate and an inverter, matched
stages; each output drives one gate input of hutil_cp (2 + 4 fins of lvt).

### Charge pump (hutil_cp)

Icp = 80 uA x (5 + trim) / 9 after calibration, with trim = 4 trim2 + 2 trim1 + trim0 (4 is
nominal) and the calibration code cal = 32 cal5 + ... + cal0 found at start-up.

DN's magnitude. Nine one-fin PMOS copies of the bias's vbp give about 10 uA into an NMOS diode A;
a trim bank of NMOS units on A (5 + trim of them) feeds a PMOS diode B; a calibration bank of PMOS
units on B (16 + cal of them, B itself 14 lines) feeds the NMOS reference diode vgn, which the DN
sources copy eight times. Every unit and diode line of A, the trim bank, B and the calibration bank is one fin, and
each group has a source resistor that drops 0.1 V, so that a line's 25 mV of mismatch moves its
current by about 15 % rather than the 36 % of a bare line in weak inversion, and averages over the
group's lines. The two banks set ratios in two mirror stages, so trim and code multiply:
Icp = Iref x 9/8 x (5 + trim)/18 x (16 + cal)/14 x 8 nominally, 80 uA at trim 4, cal 12. Codes
0 to 63 give 0.57 to 2.82 times the current at code 12; a step is 1/(16 + cal), 6.3 % at code 0,
3.6 % at 12, 1.3 % at 63. The base of 16 units, not 24, puts the nominal die low in the code, so
that the dies whose uncalibrated current falls furthest (at ff, -40 C, where a line's draw moves a
weak-inversion current most) still reach it.

UP balanced against DN. At rest both sources flow into a dummy node dum, which has no other DC
path (100 Mohm to out), so it integrates UP - DN on 6 pF. Amplifier A3 (NMOS- and PMOS-input
halves, 4 uA tails, + input dum, - input out) drives the UP sources' gate vgp through rz (4 k) and
cc (8 pF) from pd, a PMOS diode carrying a copy of the reference at the UP sources' density: at DC
UP equals DN on the real output devices, with dum at out less A3's offset, which enters only
through the sources' output conductance. A3's input pairs are eight two-fin lines a side, and its
loads and mirrors four lines each on 40 k source resistors (76 to 84 mV at tt, about 2.3 times a
line's 1/gm), so that a load's draw reaches the input 3.3 times smaller: dum's offset from out at
ss over seeds 1 to 8 fell from about 37 mV rms (four-line inputs, bare loads) to 17 mV rms
(operating points at code 12, development runs); a change of trim or code moves pd, and UP with it, at
once. The loop crosses near 15 MHz in normal gear (about 60 in fast gear, where the fast legs join
both sides at rest). The cascode gates come from the same calibrated reference: vcp = pd less
10 uA x 8 k, and vcn = an NMOS diode at the DN sources' density plus 10 uA x 8 k, so the main
devices keep 80 mV whatever the bias's draws. Fast gear adds on each side a leg of three times the
current with switches of its own.

Hold. With hold high both currents go to dum and the buffer (NMOS- and PMOS-input OTA halves
summed in current, output bo) drives out from vmid through a transmission gate, about 82.5 pF with
R1 and R3 shorted, with up to about 0.6 mA; the balance keeps running against the held out. With
hold low bo follows out and its gate to out is off.

Calibration (SEARCH, hold high). calen steers DN's rest current from dum to csense, drawn from
vdd through rcal = {rscale*4.375k}, and UP's from dum to out, which the buffer holds; dum then
carries nothing and the balance holds its state. cref = vdd/2 from two equal resistors
(200 k each). The comparator (hutil_cmp, in hutil_top) decides csense against cref, so the
calibration sets Idn x rcal = vdd/2 and Icp x R1 = (vdd/2) x R1/rcal on every die, free of any
amplifier's offset but the comparator's. The logic runs a successive approximation, MSB first,
keeping a bit when icmp is 0, with trim 4 during it.

### Loop filter (hutil_lpf)

```
in --R1a--m1--R1b--n1--C1--vss    R1 = R1a + R1b = 3.3 k, C1 = 80 pF
in --C2--vss                      C2 = 2 pF
in --R3--out--C3--vss             R3 = 2 k, C3 = 0.5 pF      (every R x rscale, every C x cscale)
```

In fast gear a switch shorts R1a, so R1/2 with four times the current keeps the phase margin; pre
shorts R1 (in to n1) and R3 (in to out), so that C1 and C3 follow in, which the pump drives to vmid.
Each switch is a transmission gate whose gates are driven from the rails, with its NMOS bulk at vss
and PMOS well at vdd: a DN-heavy pulse train in fast gear pulls in below n1 and m1 (lpf_drop_max_v,
bench model), and neither side can then turn a switch on or forward-bias a well. benches/pfd_dev.py
(lpf; tt, ss, ff, -40 and 125 C, in over the window) reads on-resistances of at most 8.5 % of R1/2
(fast), 8.5 % of R1 and 19 % of R3 (precharge), at most 3.5 nA of leakage off (ff, 125 C), and
|Z(in)| within 0.82 % and 0.21 degrees of the ideal network from 100 kHz to 1 GHz.

### VCO (hutil_vco)

The V-to-I's PMOS diode at vbp carries I = Ifix + In(vctrl) - Ip(vctrl). Ifix, from an NMOS with its
gate on en, carries nearly all of I at mid-window; In and Ip come from a complementary long-channel
pair on vctrl (7 NMOS fins, 6 PMOS) whose transconductances add, the PMOS half acting alone near
0.15 V and the NMOS half near vdd - 0.15 V. The pair keeps Kvco/f within a factor 1.5 over the
window at tt (bench model). vbp sets the PMOS starvers and, through a mirror, vbn the NMOS starvers,
each side at 16/15 of I; with both sides starved each edge is a constant-current ramp, f ~ I / (3 C
vdd). Starvers and inverters are split into parallel instances, so that their threshold offsets
average. vbp and vbn leave the cell for the tracking divider.

Band bit b_k switches {cscale*Cu*2^k} per node to vss through an NMOS of 2^(k+1) fins, Cu = 0.90 fF;
code 0 is the fastest. The switches keep R_on C near 2.4 ps, so the divider, twice as slow, sees the
same share of each capacitor. A fixed 0.55 fF per node and about 6.5 fF of parasitics set band 0. At
mid-window band 0 runs at 7.51 GHz at ss, 125 C, 4 % above the range, and band 31 at 4.01 GHz at ff,
-40 C, so the search's count at 4.0 GHz misses by far less than CAL_TOL (bench vco). The bank spans
much more than 4.0 to 7.2 GHz (out_low, out_high) because at one code the ring at ff, -40 C runs
2.14 (band 0) to 3.2 times (band 31) as fast as at ss, 125 C (bench vco): current, supply and the
20 % capacitor spread. With en = 0 every starver (the divider's too) is off and clamps hold n1 = 0,
n2 = vdd, n3 = 0. Each node pair carries a switch like the divider's injection switch, off, so both
rings are loaded alike.

### Tracking divider (hutil_ilfd)

The divider is hutil_vco's ring, clamps, bank, switch dummies and first buffer inverter on the same
band bits, with its starvers on the VCO's vbp and vbn and no V-to-I of its own, so only starvers and
inverters can mismatch. Every device that carries the ring's current (tagged [DS] in hutil_vco, each
of even nfin) is copied at half its nfin with the same instances and length, so both rings run at
one current density and f_ilfd / (f_vco/2) stays flat over the window. Each stage's inverter gets on
each side a load dummy (source on drain) for the load of the VCO's other half, of 4 fins since its
source junction loads the node too (set on `make ilfd-ratio`, tt). The VCO's switch dummy across n1
and n2 becomes the injection switch, three one-fin lines of slvt gated by inj, the VCO's buffered
output, and an off device of the dummy's other five fins, so that n1 and n2 keep the VCO's load.
The switch pulls the two nodes together twice a divider period (why across two nodes: What changed
from the LC form). Its strength is bounded from both sides: at the window's low end and -40 C,
where the stage current is least, the former 8-fin switch pulled the starved ring's swing down to
the buffer's trip point when closed, and the divider slipped or locked at divide-by-three on some
dies (doc/failures.md); three fins leave a lock range of -24.1 % to beyond +34.7 % of f_vco/2 at
tt, 25 C, band 16, VCTRL 0.15 V (nominal devices), for the 5 % row plus the tracking error and
the mismatch draw. It settles its phase in 3 to 4 divider periods after a band switch. The divider drives OUT2 through its own buffer. `python3 tools/ilfd_from_vco.py`
writes the body from hutil_vco's, with junctions for each copied nfin; the header (with the VCO
file's md5) and the output buffer are written by hand, and `--check` fails when the file differs
from what it writes.

### Multi-modulus divider (hutil_mmd)

M = 16 m4 + 8 m3 + 4 m2 + 2 m1 + m0. Cells 0 and 1 always act; cell 2 acts when m4 or m3 is set (8
to 31), cell 3 when m4 is (16 to 31). An idle cell is held statically in the state that every acting
cell has at the reload (q = 0, mo = 1), so it joins or leaves the chain at a reload with no lost or
extra count. Cell i, clocked by the rising edge of its input (clk for cell 0, q of cell i - 1
otherwise), with p its bit of the retimed modulus:

```
q'  = en & ~q & ~(mo & p)      toggle; one input period swallowed after the reload when p = 1
mo' = ~en | (q & mi)           cell 0: en & q & mi; mi of cell i is mo of cell i+1, cell 3's is 1
```

Every output cycle ends at the clk edge where mo0 rises (the reload) and lasts M clk periods. The
pins pass two banks of five static latches; in clk periods t after the reload (out's rising edge):

- Bank R1 is open while s3 is high, t = 3 to 4 (s1 to s3 shift mo0 through three clk flops): the
  pins are sampled 3 clk periods after the reload, after the modulator has moved them
  (sample_after_out_ps, bench mmd).
- Bank R2 is open while rclk = (q0 & mo1 & en) & ~clk is high: the last clk low phase before the
  next reload, t = M - 0.5 to M. Every use of the bits (the extension enables and p0 to p3, read
  from t = M - 1 to t = M + 8) sees one value; all bits change together, once a cycle.
- Latency: the M put on the pins after out edge k governs the cycle from out edge k+1 to k+2. The
  divider needs M >= 4, and at M = 4 banks R1 and R2 are open together (t = 3.5 to 4), so the
  moduli that keep them apart start at 5. The moduli in use are 7 to 16, and bench mmd runs those.

An asynchronous low on rst_n forces every cell to its reload state with out low and sets banks R1
and R2 to 8. The release passes a two-flop synchroniser on clk: en rises on the 2nd clk rising edge
after rst_n rises (the 3rd if rst_n rises within a setup time of an edge), and the first out rising
edge comes on the 8th clk rising edge after the one that releases en. The first two cycles are 8,
the search's modulus; the pins sampled after the first out edge govern the third. The output out is
mo0 through two inverters: one rising edge a cycle, high for one clk period.

Each flip-flop is a 9-transistor TSPC (Yuan-Svensson) positive-edge flop with an output inverter.
While its cell is idle or in reset, a force transistor drives its dynamic output node statically, so
no state floats while a clock is stopped; the D logic carries the force term too, so the release is
clean at either clock level. Devices are rvt at 20 nm, 1 or 2 fins (2 on the clk-rate evaluate
paths), with 4-fin stages driving the clock tree and out.

### Clocked comparator (hutil_cmp)

A StrongARM latch, an inverter on each of its outputs and a NOR SR latch: out = 1 when
V(inp) > V(inn) at clk's rising edge, held until the next rising edge. With clk low, dp, dn, op
and on are precharged to vdd and the tail is off; with clk high the input pair discharges dp and
dn at rates set by inp and inn, the cross-coupled NMOS and PMOS regenerate, and one of op and on
falls to vss. Its inverter sets or resets the SR latch, which holds through the next precharge,
when op and on are both high. The inverters keep the SR latch's state off op and on, where it
pulled the next decision toward the last one (Design failures, hutil_cmp). out is q through two
inverters (2 fins at the end); a dummy inverter loads qb as the buffer loads q.

| port | direction | what it is |
|---|---|---|
| vdd, vss | supply | 0.7 V |
| clk | in | decides on the rising edge; precharges while low. 125 MHz (REF/2) in the plan's uses |
| inp, inn | in | the compared levels, about vdd/2 in common mode; one of them may sit anywhere in the control window (0.15 V to vdd - 0.15 V) while the other is at vdd/2 |
| out | out | 1 when inp was above inn at clk's last rising edge, held for the whole period |

Devices: the input pair is nmos_slvt (the stack of tail, pair, latch NMOS and PMOS works at
0.35 V common mode on 0.665 V), everything else lvt, all at 20 nm. Under the specification's
mismatch (25 mV on every transistor line), the devices whose draws reach the input are split into
one-fin lines: 256 a side in the input pair, 48 a side in the cross-coupled NMOS, 8 a side in
the cross-coupled PMOS; the tail is one 32-fin line (its draw moves both sides alike). On the
nominal cell at tt, 25 C (a development deck through bench cmp's offset deck, the first cell of
96, 16 and 8 lines a side), 10 mV on every line of one group moved the switching point by
-1.0 times that for the pair, -0.33 for the latch NMOS and +0.03 for the PMOS, and alternate
+-25 mV on the pair's inp side moved it by -7 mV: in the pair's weak inversion a line's current
goes as exp(-dVt/43 mV), so a side's strength spreads as about 32 mV/sqrt(lines) rather than
25. The split gives a sigma of about 2.8 mV from the pair and 2 mV from the latch NMOS, about
3.5 mV in all. The first cell's offsets over seeds 1-8 at tt, both temperatures, matched this
model within 0.3 mV rms at -40 C and 0.9 mV at 125 C.

Kickback: the tail's turn-on and dp and dn's fall pull both inputs down through the pair's gate
capacitance at every decision and give the charge back at the precharge; the two inputs draw
nearly the same charge (kick_fc and kick_diff_fc, bench cmp, Results). In the plan's uses the
comparator reads VCTRL (the filter's C2 and C3) against vmid: the charge per decision, at a
sub-rate of REF, is what the spur and jitter budgets must carry (R50).

### Output buffer and top (hutil_outbuf, hutil_top)

The buffer is four inverters of 2, 6, 18 and 36 fins, a taper of about 3 a stage (an even count
keeps it non-inverting), so the first loads the divider's buffer with about 0.2 fF and the last
drives the clock-tree load that the benches model: 50 ohm with a 2 x 50 fF pi into a 10 fF root
input, about 110 fF in all. hutil_top is not a leaf cell: a deck .includes it after the cells'
netlist.

### Logic (hutil_ctrl and its modules)

The REF domain holds hutil_regs, hutil_seq, hutil_bandcal, hutil_bandtable, hutil_lockdet and
hutil_cpcal (Registers, Sequencer). The FB domain holds hutil_modulus, with hutil_mash11 inside,
and the FB edge counter hutil_edgecount, both reset by mmd_rst_n, which also holds FB low. The
sequencer drives mmd_rst_n low only in IDLE, FAIL, REARM and CLOSE, and changes the FB side's mode
(M = 8 for the search, or the loop) and N only on entry to those states, so they cross to FB while
it is held; after mmd_rst_n rises the MMD gives no FB edge for M + 1 input periods, so no
synchroniser is needed. A search count over W REF cycles at M = 8 holds N W / 8 FB edges at the
target, so hutil_bandcal compares count x 2^13 (W = 64) or count x 2^14 (W = 32) with N x 65536 =
{n_int, frac}.

**Modulator (hutil_mash11).** Two 16-bit accumulators on the rising edge of fb_clk:

```
stage 1:  {c1, e1} = e1[n-1] + frac        e1: stage 1's residue
stage 2:  {c2, e2} = e2[n-1] + e1[n]       fed with this cycle's residue
y[n]   = c1[n] + c2[n] - c2[n-1]           in {-1, 0, 1, 2}
M[n]   = n_int + y[n]                      7 .. 16 for n_int 8 .. 14
```

Over 2^17 FB cycles the sum of y is exactly 2 frac (the c1 carries sum to frac every 2^16 cycles,
and c2[n] - c2[n-1] telescopes), so the mean of M is n_int + frac / 65536. The value y + 1 is held
in a two-bit register reset to 1, and m is n_int - 1 plus that register: m changes only just after
an FB edge (clock-to-q and a 5-bit add) and reads n_int through the asynchronous active-low reset,
which clears every other register. n_int and frac must hold still while fb_clk runs.

**First moduli (hutil_modulus).** In search mode m is 8. After a close, with N = n + f, m is M1
until FB edge 1, M3 until FB edge 2, then the modulator's, whose first step is on FB edge 2 (its
fraction is 0 before), so that its phase wander starts from zero:

```
M1 = n - 1   if f < 1/3 (frac < 21846),                   else n
M3 = n + 1   if f < 1/3 or f >= 2/3 (frac >= 43691),      else n
```

They assume an MMD that loads its pins while rst_n is low and divides by them for its first two
cycles, as the logic benches' MMD model (tb/hutil_mmd_model.sv) does: FB edge 1 then lands phi + 1 +
M1 input periods after the release, edge 2 M1 and edge 3 M3 later, with phi in (0, 1] from the
synchroniser, which keeps edges 1 and 2 within 5/3 input periods of REF's and edge 3 within one.
hutil_mmd loads 8 at reset instead, so on transistors the first moduli do nothing (What was not run
or not met); in all else the MMD model times out like hutil_mmd.

**Unit benches.** `make mash-tb` and `make logic-tb` run a self-checking Icarus bench of each
module with the MMD model, each ending on the line "N passed, N failed": the modulator over 2^17 FB
cycles a case against an integer reference of y[n], the first moduli's cycle lengths and edge
windows, the search's choice and miss rule, the lock detector's windows, the registers, the pump's
calibration with the registers around a comparator on a die's pump gain (the code found against the
law on twelve calibrations of dies 0.55 to 3.0 times nominal, both ends of the code beyond reach, a
search interrupted, no calibration without START, the override and its read-back, a die whose sense
node needs 200 ns, with the code to cal_clk timed on every step), and hutil_ctrl around a
behavioural plant, every pin against the sequencer's state on every REF cycle (icp_trim at 4 and
cal_en only in SEARCH while the pump calibrates, the code found beside the search, kept over a
hop's search, SEARCH waiting for a calibration of 63-cycle steps, and a HOP and a STOP 100 and 50
REF cycles into SEARCH stopping it on that edge with the last code kept).

### Modulator in the transistor decks

tb/hutil_mash_cosim.sv is hutil_mash11 as ngspice's d_cosim sees it (Icarus, simulation="ivlng").
tb/hutil_loop_settle.sv is the feedback divider for bench loop's run settle: it counts OUT2 as
hutil_mmd does, around hutil_mash11 itself, clocked by the FB that it makes. Each has one input and
one output vector, so the XSPICE port lists map alike under Icarus and Verilator; XSPICE lists a
vector's most significant bit first:

```
hutil_mash_cosim    d_in  [fb rst_n n4 n3 n2 n1 n0 f15 .. f0]    = din[22:0]
                    d_out [m4 m3 m2 m1 m0]                       = dout[4:0]
hutil_loop_settle   d_in  [out2 rst_n n4 n3 n2 n1 n0 f15 .. f0]  = din[22:0]
                    d_out [fb m4 m3 m2 m1 m0]                    = dout[5:0]
```

The time unit, 1 ps (the bridge delays' unit), must stay set, since ivlng steps Icarus in it. The
modules add no delay: d_cosim's delay is the logic's clock-to-output in the link (Closed loop), and
in run settle hutil_mmd's clock-to-out at tt, 54 ps (mmd_delay_ps, bench model), at every corner.

### Loop model (model/)

The model is C++, event-driven, around the Verilated logic; bench model measures its parameters:

- PFD and charge pump: UP from a REF edge and DN from an FB edge, both cleared t_rst after the
  later; while on, I_up(v_in) flows into the filter and I_dn(v_in) out of it, for the gear and
  trim code, with the pump's leakage and a charge q_sw at each reset.
- Filter, with v_in on C2, v_1 on C1 and v_ctrl on C3; R1 = R1a + R1b (fast: R1b + R1a || R_fast;
  pre: || R_pre1), R3 (pre: || R_pre3), and i_hold = clamp((v_mid(t - t_en) + e_hold - v_in) /
  R_hold, +-I_hold) while hold and en:

  ```
  C2 dv_in/dt   = i_cp - (v_in - v_1)/R1 - (v_in - v_ctrl)/R3 + i_hold
  C1 dv_1/dt    = (v_in - v_1)/R1
  C3 dv_ctrl/dt = (v_in - v_ctrl)/R3
  ```

- VCO: f_vco(band, v_ctrl) from the corner's tuning curves, which move with time in the drift
  cases. OUT2 = f_vco/2 while the divider's free-running frequency, f_vco/2 x ratio(band, v_ctrl),
  lies within its lock range of f_vco/2; otherwise OUT2 runs free (an unlock).
- MMD: a counter of OUT2's rising edges, whose first edge after reset comes sync + M_first edges
  after the release (M_first is 8, or the pins if its reset loads them); the pins, sampled `sample`
  edges after each reload, govern the cycle after next; FB rises `delay` after the reload edge and
  stays high for one OUT2 period.
- Charge pump's magnitude code c (icp_cal): both currents times g (1 + s (c - c0)), with the
  die's gain g, the step s and the nominal code c0 from the parameter file (cp_die_gain,
  cp_cal_step, cp_cal_nominal; 1, 0.02 and 32 where the file leaves them out, as the logic
  bench's stored file does). Bench model writes c0 as the nominal die's code at the corner and
  s = 1/(16 + c0): the pump's own law, (16 + c)/(16 + c0) of the current at c0. At cal_clk's rise with cal_en, hold and en high the comparator answers
  g (1 + s (c - c0)) > 1 + e (cp_cal_offset e, 0 by default) and holds it; a rise within
  cp_cal_settle of a code change is counted as an early decision.
- Logic: hutil_ctrl on REF and FB edges, or pins set directly with hutil_mash11 giving M.

`hutil_model PARAMS figures` prints bandwidth and peaking at every channel, the cold start and
hops, and the drift cases. Every channel N = 8.0 to 14.4 in steps of 0.1 takes the band and trim
code that the logic holds once locked after a cold start, and the linear loop (below) there with
Kvco/f the tuning curve's slope at the VCTRL of lock, f_vco(band, VCTRL) = 2 N f_ref, and Icp the
mean of UP and DN at that VCTRL and trim code; on each calibrated pump die where the parameters
hold them (bandwidth and peaking then each channel's worst over the dies: the bandwidth farthest
from 5.66 MHz by ratio, the highest peaking). At the channels of the lowest and the highest
bandwidth and of the highest peaking, the time-domain model's response to 30 ps phase tones over
six base periods stands for the linear figure; `settle CASE OUT` runs bench loop's run settle, and
`charge EDGES OUT` gives the pump's charge per REF cycle. The unit tests check the linear loop on
the filters worked by hand in the Design review, row R1 (9.2 MHz, 2.1 dB and 5.8 MHz, 1.0 dB), and
the channel sweep on banded oscillators: a flat Kvco/f gives 5.85 MHz at all 65 channels, and a
bend on one band gives the least bandwidth at the one channel that locks beyond it.

```
G(s) = Icp Kvco/(2N) Z(s)/s,   Kvco/(2N) = (Kvco/f_vco) f_ref in lock
Z(s) = 1 / (s C2 + 1/(R1 + 1/(s C1)) + 1/(R3 + 1/(s C3))) / (1 + s R3 C3)
bandwidth: the highest f with |G/(1+G)| = 1/sqrt(2); peaking: max |G/(1+G)| in dB
```

### Make targets

| target | what it runs | in `make test` |
|---|---|---|
| `test` | `unit`, `logic`, `model-test` (the loop model's unit tests), then `signoff run` | - |
| `unit` | `tools/junctions.py --check`, `tools/ilfd_from_vco.py --check`, pytest on tests/, `ilfd-ratio` (Tracking divider, bench ilfd) | yes |
| `logic` | mash-tb, logic-tb, reset-check (the reset test on a stand-in with three unknown bits), logic-synth (yosys: no error, latch or loop), logic-lint (Verilator -Wall, no waiver), the d_cosim image, the link decks up to date, the logic bench's program | yes |
| `loop`, `vco`, `ilfd`, `mmd`, `cmp` | that bench at tt | no |
| `reset-test`, `logic-bench` | bench reset, bench logic | in `signoff run` |
| `mash-link`, `trim-codes`, `ilfd-sweep`, `mmd-full`, `wire2`, `crossings`, `plots` | as Closed loop, Registers, Tracking divider, Whole order, Margins and Plots describe them | no |
| `cp-cal-tr` | the pump's calibration with the logic and the comparator in the loop on transistors, the nominal die at tt, ss and ff and drawn die 1 at ss (Results, The pump's calibration with the logic in the loop) | no |
| `loop-dies` | bench loop on the charge pump's worst dies at ss, tt and ff (HUTIL_DIE_SEED; Closed loop, Bench loop on the pump's worst die); `LOOP_DIES_JOBS=2` runs two at a time | no |
| `mmd-full-table`, `wire2-table`, `crossings-table` | those tables again from the last runs (the runs write them too, a failed run as missing) | no |

## Results

Corners: tt 0.7 V, 25 C, R and C x1.0; ss 0.665 V, 125 C, R and C x1.2; ff 0.735 V, -40 C, R and
C x0.8; cwire 0.15 fF at all three. Benches whose rows ask for both temperatures run at -40 and
125 C at each corner's process, supply and passives. Unless a table says otherwise, the figures
come from the clean-clone CI run of 5c78b43 (`signoff run`), whose cells are those of this
revision; the benches' tables were generated from it by `python3 doc/results.py`. A figure printed
several times in a run is shown as least..greatest with the count.

### Rows of the specification

Each row's worst figure at each corner, over both temperatures where the row asks for them (the
same reading as the margin tables below).

| row | bound | tt | ss | ff | run |
|---|---|---|---|---|---|
| lock_typical | >= 1 | 1 | | | bench loop: runs settle and tr |
| lock | >= 1 | 1 | 1 | 1 | bench loop: runs settle and tr |
| ref_spur | <= -35 dBc | -63.54 | -44.42 | -54.33 | bench loop, run tr (transistors) |
| power | <= 45 mW | 0.7287 | | | bench loop, run tr (transistors) |
| model_agreement | <= 20 % | 6.268 | 18.6 | 2.969 | bench loop: the loop model against runs settle and tr |
| divider_margin | >= 5 % | 7.766 | 7.313 | 6.804 | bench ilfd (transistors, seed 1, -40 and 125 C) |
| divider_relock | <= 0 | 0 | 0 | 0 | bench ilfd (the same runs) |
| mmd_count | <= 0 | 0 | 0 | 0 | bench mmd (transistors, -40 and 125 C) |
| bandwidth | 4 to 8 MHz | 5.51..6.894 (65) | 5.026..7.709 (65) | 6.607..7.599 (65) | bench model (loop model, every channel, nominal pump), `signoff sim` on 441abbd |
| peaking | <= 2 dB | 0.9923 | 0.8454 | 1.201 | bench model (the same runs) |
| cold_start | <= 3 us | 2.454 | 2.406 | 2.546 | bench model (loop model around the logic's RTL) |
| hop | <= 1 us | 0.684 | 0.836 | 0.776 | bench model (the same) |
| hop_divider | <= 0 | 0 | 0 | 0 | bench model (the same) |
| jitter | <= 12 ps | 4.372 | 6.464 | 3.039 | bench model: an estimate from simulated sensitivities and device noise |
| jitter_stretch (stretch) | <= 10 ps | the jitter row's figures | | | the same |
| setup_slow | >= 0 ns | 0.0877 | | | bench flow (routed logic, slow Liberty, 5 % derate) |
| hold_slow | >= 0 ns | 0.0587 | | | bench flow (the same) |
| setup_fast | >= 0 ns | 0.5082 | | | bench flow (routed logic, fast Liberty, 5 % derate) |
| hold_fast | >= 0 ns | 0.0186 | | | bench flow (the same) |
| route_violations | <= 0 | 0 | | | bench flow (detailed router) |
| out_low | <= 2.0 GHz | 1.032 | 0.6389 | 1.672 | bench vco (transistors, -40 and 125 C) |
| out_high | >= 3.6 GHz | 5.485 | 4.105 | 7.151 | bench vco (the same) |
| band_overlap | >= 20 % | 49.64 | 31.27 | 66.56 | bench vco (the same) |
| logic_bench | <= 0 | 0 | | | bench logic (the logic's RTL, Verilated, around the loop model) |
| logic_cases | >= 6 | 9 | | | bench logic |
| reset_test | <= 0 | 0 | | | bench reset (the logic's RTL in Icarus) |

Every row that was run is met at every corner.

### Oscillator (bench vco)

Each band 0..31 runs in a deck of its own, with VCTRL held at five levels of the window 0.15 V to
vdd - 0.15 V: both ends, the middle, and the middle +-50 mV for Kvco/f. The VCO's output injects the
tracking divider, enabled on the same VCTRL, vbp, vbn and band, and the divider drives hutil_outbuf
into the clock-tree load. en and the band bits come through kit inverters, and every net between two
blocks carries cwire. fout is f_vco / 2, from the VCO's rising edges in a window after each step has
settled. overlap_pct is printed for each adjacent pair of bands of which either serves part of f_vco
4.0 to 7.2 GHz, as a share of the narrower band's span. power_mw is the VCO's own supply at band 16,
mid-window. Bands 0, 16 and 31 run again with the VCO's supply at vdd +-35 mV and VCTRL at vdd/2
(dlnf_dvdd_* is d ln f_vco / d vdd), and at the row's other temperature (drift_pct is f_vco at -40 C
against 125 C at mid-window, the greatest of the three bands). Both are far from the plan's +-0.5 /V
and from a drift that the window could hold (R20, not mended).

Each deck starts from its DC operating point with both rings held by .ic in a state that they
can't keep, so that the bias lines start settled and the rings start at once; a start from an en
edge read the window's low end before the V-to-I had settled (W1). The drivers are the kit's
unextracted inverter: the extracted cell's milliohm resistors on 0.004 fF nodes stopped ngspice
at tt, -40 C, and these drivers only set static levels. Each band's windows and time step are
sized from the band before it (50 steps a cycle, at most 16 ps; three periods measured after half
a period of settling), and a window short of edges runs the band again with wider margins.
Against development runs with a full period of settling and 12 % margins (tt, ss, ff, both
temperatures), every f_vco agrees within 0.4 % (band 0 worst) and Kvco/f within 7 %.

Bench `vco` at tt, ss and ff, both temperatures (transistors; development runs of this revision,
one corner at a time, the 16 ps cap: against the 8 ps cap every f_vco agrees within 0.02 % at tt
and ff and 0.11 % at ss, where the slow bands now run at 50 steps a cycle as the fast ones do;
dlnf_dvdd_max at ss, 125 C 0.7321 against 0.7468, Kvco/f within 1.3 %):

| figure | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| fout_low_ghz | 1.032 | 0.8898 | 0.6389 | 0.5579 | 1.672 | 1.428 |
| fout_high_ghz | 6.694 | 5.485 | 4.901 | 4.105 | 8.851 | 7.151 |
| overlap_pct | 64.87..88.48 (15) | 49.64..83.71 (13) | 38.25..75.74 (9) | 31.27..66.97 (8) | 78.66..93.89 (22) | 66.56..91.64 (22) |
| kvco_per_v | 0.5648..0.6595 (32) | 0.5389..0.6359 (32) | 0.508..0.6103 (32) | 0.5327..0.6434 (32) | 0.6012..0.6947 (32) | 0.5758..0.6381 (32) |
| power_mw | 0.3325 | 0.2986 | 0.2135 | 0.1942 | 0.5106 | 0.4515 |
| dlnf_dvdd_min | 0.5634 | 0.2205 | 0.6748 | 0.2249 | 0.5377 | 0.269 |
| dlnf_dvdd_max | 0.9312 | 0.6706 | 1.077 | 0.7321 | 0.7855 | 0.5907 |
| drift_pct | 18.74 | 21.83 | 16.09 | 19.84 | 21.38 | 23.51 |

The VCO's range per band at tt is printed by `python3 doc/results.py BUILD --bands` from the
bench's vco_curve.csv, which bench loop also reads for its preset.

### Tracking divider (bench ilfd)

The bench runs every band that the band search can select at the corner and temperature, at both
window ends (VCTRL 0.15 V and vdd - 0.15 V), with 25 mV sigma threshold offsets (delvtrand) on every
transistor line of the cells' netlist, each line's draw from (seed, cell, instance name) by the rule
of cp seeds (`cp_seeds.line_draw`), so that adding, removing or moving a line leaves every other
line's draw unchanged: in CI seed 1, and ILFD_SEED in `make ilfd-sweep`, since signoff's seed
reaches only rows with samples. Seed 1 was the worst die of the recorded sweep below (6.14 % least,
against 6.60 to 6.97 % on seeds 2 to 5) on the former draws, one stream over the lines in file
order; on the keyed draws each seed is another die, and the sweep must be run again to rank them and
choose CI's. A subcircuit's draws are shared by its instances, so the two VCOs below match device
for device. The real VCO injects the divider through its buffer, and the divider is loaded by
the MMD's clock input (its input inverter and the clock driver behind it, cut from the drawn
hutil_mmd with their draws) and the output buffer with its clock-tree load. The rest of the MMD
is not simulated there: against the whole running MMD (M = 8) the divider's phase moved by
0.013 VCO cycle at most, as much as a 6.9 ps in place of the 7 ps step moved it (development
run, tt, -40 C, the lower window end's first 12 ns), and the deck runs twice as fast.

The divider's starvers hang on the VCO's vbp and vbn, so a VCO pushed by its VCTRL would carry
the divider's tuning with it. The divider therefore takes vbp and vbn from a second, identical
VCO, the replica, held at the operating point, and only the injecting VCO moves; f0, the
reference of every detuning, is the replica's frequency. The injecting VCO is pushed by VCTRL
alone, beyond the rails where the window end leaves too little (-0.6 to 1.3 V on its V-to-I
pair's gates). Near vdd the V-to-I saturates and leaves only 3 to 7 % upward, so at the upper
window end the injecting VCO runs one or more codes faster at the lower VCTRL that gives f0
(within about 1 %). Band 0 has no faster code, so where it is selectable (ss, 125 C) its upward
push reaches only about +6 %, a held push short of the guard. No bank gate is ever held between
the rails. A scan of the injecting VCO alone gives each candidate band's mid-window frequency and
one band's law f(VCTRL), taken as the same on every band, since the V-to-I sets the current and
the band only the capacitance.

Selectable bands are those whose mid-window f_vco lies in 4.0 to 7.2 GHz, and each outer neighbour
whose distance to the range's end is within one count of the search (62.5 MHz of f_vco) of its inner
neighbour's. In one run per window end each band is switched in from a band about half the set away,
with the band bits of both VCOs and the divider switched together through kit inverters. It has
relocked when the two divider periods after a three-period settle hold two VCO edges each and the
last drifts under 2 %; otherwise a 20 ns run of that band alone decides (the row's time). Then f_vco
is ramped to +(5 % + 3 %), aimed at 10.5 %, and held ten divider periods, then through f0 to -(5 % +
3 %) and held ten periods; ramps and holds are floored at 0.35 and 0.45 ns, since the VCO's own bias
lags a faster VCTRL. The bands of lowest and highest code are then chirped outward to their lock
edges, or to the VCO's reach.

A push's figure is D, f_vco's detuning from f0 over its hold in the push's direction, when the
divider holds its phase against the VCO's over the hold: the VCO's cycle count at each divider
edge, less two a divider period, moves by less than half a VCO cycle (where the divider's next
edge is late at the hold's end, the phase lost by then counts). A slip or a stop reads 0. Inside
its lock range a divider's phase settles to a point within a quarter cycle of zero detuning's and
never moves half a cycle; beyond it the phase slips, and by Adler's law a divider 1 % beyond a
10 % edge moves half a cycle in 9.4 periods from its lock point (0.5 % beyond: 14), so a held push
shows the edge within about 1 % of D, inside the 3 % guard; a divider drifting more slowly reads
held. The two-period hold this replaces credited D less the last period's drift, and so read a
phase still settling near the edge as lost margin (R55). margin_pct is the smaller side, one
line per band and window end.

The chirps read the lock edge. For each divider period D is f_vco's detuning from f0 in the
chirp's direction and d the divider's drift against f_vco / 2; a divider described by its phase,
with a locking term bounded by E, has d >= D - E in every period, so the edge E is at least
D - d whether the divider holds or not, and the chirp reads the greatest D - max(d, 0). It reads
0 only where the divider stopped: no edge for three of its median periods (over its last eight).
The former stop test, no edge within 1.5 of its last period, read a divider running on out of
lock with uneven periods as stopped and lost the edge passed before (seed 3's down chirps at the
upper window end at tt and ff, -40 C in the sweep below: periods of 0.33 and 0.23 ns, then 0.64 ns
without an edge).

The time step is 7 ps (trap; 5 ps at ff), which every step takes; against 5 ps (development decks at tt,
25 C) f0 moves by 0.35 % at most and each side's figure by 0.16 %. ngspice 45 sometimes stops
with "timestep too small": Newton fails at every step size, the step is cut to about 1e-23 s, and
the node named is only the first unknown of the matrix. The stop follows the exact step sequence
and BSIM-CMG's gate-tunnelling branch rather than the circuit: a deck that stopped ran through
with Gear's method, with a 6.5 ps step, or with igcmod = 0, and two PWL points 0.1 ps apart caused
one such stop, so the bench keeps them 1 ps or more apart. Whether ngspice's or the model's code
is at fault is not shown. A deck that stops is run again at 5 ps, then at 6 ps, and the log says
so. At ff the decks stopped under 7 ps on every seed of the recorded sweep, some near their end,
so there the bench runs 5 ps first, then 6 and 7 ps.

Bench `ilfd` (transistors, seed 1) as the clean-clone CI run of 5c78b43 ran it, the three-line
switch with a three-period settle and 5 ps first at ff; the lo deck at tt, -40 C stopped at 7 ps, 68
ns in, and ran again at 5 ps. The ngspice CPU of each run is the bench's own `# cost` line, on a
machine running every other bench beside it (49 CPU-minutes in all). Seed 1 reads 6.80 % least here
(ff, -40 C, band 22) against 6.14 % (band 28) in the recorded sweep's four-period settle: the settle
moves where each push starts in the divider's phase.

That run, the table below it and the sweep's are of the former bench: the two-period hold, the
former stop test and the draws in file order. The present bench at tt (`signoff sim
signoff/hutil.toml ilfd --corner tt` on 0aa8530, seed 1 on the keyed draws, so another die than the
tables'): divider_margin 8.99 % least at -40 C (band 4, VCTRL 0.55 V, the down push) and 8.71 % at
125 C (band 9, 0.55 V, the up push, which held where it landed, short of its 10.5 % aim); every push
held, its phase moving at most 0.05 VCO cycle over the hold; relock failures 0 at both. Chirps at
-40 C: down -16.12 % (band 14, 0.15 V) and -10.25 % (band 14, 0.55 V, whose down push held 10.16 %,
0.09 % inside that edge), up held to the VCO's reach (+47.16 %, +19.77 %); at 125 C: down -27.13 and
-29.79 % (band 11), up held to +38.20 and +14.90 % (band 3). ngspice CPU 653 and 501 s, one run at a
time. ss and ff were not run on this revision, nor the sweep on the keyed draws.

<!-- ilfd-ci table begin -->
Generated by `python3 benches/ilfd.py table build/signoff/hutil --ci` on the clean-clone CI run of 5c78b43 (bench ilfd, transistors, seed 1). margin_pct per band: the smaller side; chirps: the lock edge, or the VCO's reach where the divider still held.

| run | VCTRL | bands | margin_pct least (band) | greatest | relock failures | chirps | ngspice CPU |
|---|---|---|---|---|---|---|---|
| tt_temp_-40 | 0.15 | 5..15 (11) | 9.29 (15) | 10.46 | 0 | 5 up: held to +41.98 %; 15 down: lock edge -17.82 % | 655 s |
| tt_temp_-40 | 0.55 | 5..15 (11) | 7.77 (10) | 10.26 | 0 | 5 up: held to +13.63 %; 15 down: lock edge -10.79 % | 655 s |
| tt_temp_125 | 0.15 | 3..12 (10) | 9.08 (4) | 10.28 | 0 | 3 up: held to +33.59 %; 12 down: lock edge -23.75 % | 329 s |
| tt_temp_125 | 0.55 | 3..12 (10) | 7.93 (9) | 10.67 | 0 | 3 up: held to +13.54 %; 12 down: lock edge -22.31 % | 329 s |
| ss_temp_-40 | 0.15 | 1..7 (7) | 8.18 (3) | 10.21 | 0 | 1 up: held to +39.69 %; 7 down: lock edge -14.25 % | 241 s |
| ss_temp_-40 | 0.515 | 1..7 (7) | 7.86 (1) | 9.70 | 0 | 1 up: held to +20.57 %; 7 down: lock edge -10.69 % | 241 s |
| ss_temp_125 | 0.15 | 0..6 (7) | 8.76 (1) | 10.39 | 0 | 0 up: held to +31.89 %; 6 down: lock edge -31.30 % | 287 s |
| ss_temp_125 | 0.515 | 0..6 (7) | 7.31 (0) | 10.72 | 0 | 0 up: held to +7.14 %; 6 down: lock edge -19.25 % | 287 s |
| ff_temp_-40 | 0.15 | 12..30 (19) | 9.36 (14) | 10.72 | 0 | 12 up: held to +43.75 %; 30 down: lock edge -18.06 % | 820 s |
| ff_temp_-40 | 0.585 | 12..30 (19) | 6.80 (22) | 10.29 | 0 | 12 up: held to +11.29 %; 30 down: lock edge -10.20 % | 820 s |
| ff_temp_125 | 0.15 | 8..23 (16) | 9.31 (9) | 10.33 | 0 | 8 up: held to +35.05 %; 23 down: lock edge -23.48 % | 609 s |
| ff_temp_125 | 0.585 | 8..23 (16) | 7.87 (14) | 10.57 | 0 | 8 up: held to +13.11 %; 23 down: lock edge -18.31 % | 609 s |
<!-- ilfd-ci table end -->

`make ilfd-sweep` (seeds 1 to 5, every corner and temperature, outside CI) rewrites the table
below. It was run on the three-line injection switch (the divider of this revision), with a
four-period settle before the relock window and 7 ps first at ff (the bench now settles three
periods, within which seed 1 relocks everywhere, and runs ff at 5 ps first), five seeds side by
side (`ILFD_PAR=5`): 270 CPU-minutes of ngspice (48 to 59 a seed) and 51 minutes of wall
time on 8 cores. Every band held at least 6.14 % (seed 1, ff, -40 C, VCTRL 0.585 V, band 28) and
every band relocked within the short window; the row's 5 % is met on every die, the design
target of 10 % on none as read: the held pushes read 6.1 to 10.9 %, short of their 10.5 % aim by
the drift of a divider still settling its phase in the hold (up to 3.4 %) or, for band 0 at ss,
125 C, by the VCO's reach (+6.9 to +7.5 %). The end bands' chirps: upward the VCO's reach (+6.9 to
+43.8 %) or lock edges of +32.9 % and more; downward lock edges of -10.3 to -13.1 % at the upper
window end at -40 C (-14.2 to -34.6 % elsewhere), where the stage current is greatest and the
three-line switch weakest; on seed 3 the down chirp at the upper end at tt and ff, -40 C reads 0:
the divider, out of lock and running free at the chirp's end, had a last gap over 1.5 of its
last period, which the bench's stop test reads as stopped (it ran on; the chirps gate nothing).

<!-- ilfd-sweep table begin -->
Generated by `python3 benches/ilfd.py table build/ilfd_sweep` from `make ilfd-sweep` (bench ilfd, transistors, seeds 1, 2, 3, 4, 5). Each cell: the least margin_pct over the selectable bands at that window end (its band), and the run's relock failures.

| run | VCTRL | seed 1 | seed 2 | seed 3 | seed 4 | seed 5 |
|---|---|---|---|---|---|---|
| tt_temp_-40 | 0.15 | 9.33 (12), relock 0 | 8.57 (9), relock 0 | 9.91 (15), relock 0 | 8.96 (6), relock 0 | 8.19 (8), relock 0 |
| tt_temp_-40 | 0.55 | 7.69 (10), relock 0 | 8.04 (7), relock 0 | 8.48 (10), relock 0 | 8.15 (9), relock 0 | 8.37 (11), relock 0 |
| tt_temp_125 | 0.15 | 9.02 (4), relock 0 | 9.29 (6), relock 0 | 9.62 (4), relock 0 | 9.36 (5), relock 0 | 8.43 (6), relock 0 |
| tt_temp_125 | 0.55 | 7.68 (9), relock 0 | 7.82 (8), relock 0 | 8.64 (11), relock 0 | 8.46 (6), relock 0 | 6.61 (11), relock 0 |
| ss_temp_-40 | 0.15 | 8.26 (3), relock 0 | 8.21 (7), relock 0 | 9.01 (3), relock 0 | 8.18 (2), relock 0 | 9.92 (2), relock 0 |
| ss_temp_-40 | 0.515 | 7.85 (1), relock 0 | 7.67 (3), relock 0 | 8.08 (2), relock 0 | 8.39 (4), relock 0 | 8.79 (3), relock 0 |
| ss_temp_125 | 0.15 | 8.69 (1), relock 0 | 8.95 (4), relock 0 | 9.22 (3), relock 0 | 9.02 (0), relock 0 | 9.28 (2), relock 0 |
| ss_temp_125 | 0.515 | 7.18 (0), relock 0 | 8.10 (1), relock 0 | 7.31 (0), relock 0 | 6.84 (0), relock 0 | 7.96 (1), relock 0 |
| ff_temp_-40 | 0.15 | 9.32 (14), relock 0 | 8.55 (16), relock 0 | 9.74 (26), relock 0 | 8.94 (13), relock 0 | 9.44 (15), relock 0 |
| ff_temp_-40 | 0.585 | 6.14 (28), relock 0 | 6.85 (16), relock 0 | 6.97 (28), relock 0 | 6.60 (22), relock 0 | 7.66 (20), relock 0 |
| ff_temp_125 | 0.15 | 9.31 (9), relock 0 | 9.04 (12), relock 0 | 9.25 (10), relock 0 | 9.32 (14), relock 0 | 9.00 (15), relock 0 |
| ff_temp_125 | 0.585 | 8.54 (22), relock 0 | 7.35 (20), relock 0 | 8.36 (18), relock 0 | 7.46 (16), relock 0 | 8.08 (20), relock 0 |

Bands under 5 %: none.
<!-- ilfd-sweep table end -->

The free-running ratio f_ilfd / (f_vco / 2) is read with injection off and nominal devices (`make
ilfd-ratio`, part of `make test`): the VCO and the divider share one DC VCTRL and band code, the
VCO's output carries a dummy of the divider's injection gate, and the divider drives the output
buffer into the clock-tree load. Its four points are band 4 (3.6 GHz out at tt) at both window ends
and bands 0 and 31 at mid-window. It reads 0.988 to 1.017 at tt (the clean-clone CI run of 5c78b43;
0.993 to 1.027 on the 8-fin switch), and 0.976 to 1.032 over the six corner and temperature runs
(development runs of the same four decks at tt, ss and ff, -40 and 125 C, on d34dfc6); band 0 at
mid-window reads highest (+0.6 to +3.2 %), where the divider's injection dummies are the largest
share of the node load, and band 4 at ss, -40 C lowest (-2.4 %) (plan +-2 %: not met,
signoff/pending). The check fails when a ratio leaves the lock range at its own VCTRL, converted as
the loop model converts it (the model locks while low <= 1/ratio - 1 <= high, so ratio in [1/(1 +
high), 1/(1 + low)]): 0.733 to 1.305 at 0.15 V, 0.840 to 1.169 at mid-window and 0.868 to 1.114 at
0.55 V, from the chirps of bench ilfd's plan on band 16 at tt, 25 C, nominal devices (development
run on the cells of 0aa8530: down edges -24.2, -15.5 and -11.4 %, every up chirp held to the VCO's
reach, +35.0, +17.6 and +13.7 %; free-running ratio 0.989, 0.988, 0.987). Before, every point was
judged against 0.759 to 1.347, one plus the low end's edges (R53). It catches the planted full-width
divider (1.566 to 1.709 in a patched copy of 46ab927; 1.58 to 1.72 in the clean-clone CI run of
5c78b43). Under 25 mV sigma threshold offsets on every transistor of both cells (five seeds, tt,
band 16, development runs), the ratio's sigma is 3.5 % at VCTRL 0.15 V and 2.3 % at 0.55 V.

### Multi-modulus divider (bench mmd)

One transistor run per corner and temperature drives hutil_mmd alone on its own supply, so that
power_mw is the divider's, its output load included. clk, rst_n and m0..m4 come from sources with
25 ps ramps through kit inverters (INVx2 for clk, as the divider's buffer would drive it; INVx1
for the others); out drives two kit inverters (the PFD's fb input and the modulator's clock
inverter), each loaded in turn by a kit inverter. The input runs at 5.0 GHz through the reset and
every modulus change that crosses a range boundary (7 | 8..15 | 16) both ways, with 7->7 and
16->16 (39 cycles with the two of the reset, every modulus); then at 2.0 GHz through every modulus
and each of the six changes between range classes (13 cycles); then at 3.6 GHz through four
moduli of a MASH sequence near N = 14.4, with power_mw over the last three. The other changes
are in the whole order below.

The m pins take each modulus 30 to 400 ps after out's rising edge, as the modulator's timing
allows (lags alternating 100 and 330 ps after the clock edge), and each cycle is expected to
count the modulus that the MMD's latency and reset give it (Design of the blocks, hutil_mmd).
Each out edge is matched to the clock edge that it follows and to an expected out edge; a cycle
is right when each of its two expected edges has exactly one out edge and their clock counts
differ by the modulus asked. A missing or extra edge fails the cycles on both sides of it, and a
slip of one input period only its own. sample_after_out_ps is when the MMD's pin latch opens after
its output edge, against the modulator's moduli settling within about 110 ps of that edge;
sample_before_out_ps is the time from the latch closing to the next out edge.

ngspice's charge tolerance (1e-14 C) exceeds any node's charge here, so the step cap sets every
step, and a step across a steep edge can fail Newton for good. The steppings, each the next
after ngspice stops: an 8 ps cap (stepping 1), the same cap with Gear's method (2), then
chgtol = 3e-17 C (3) and 1e-17 C (4), where truncation-error control sets the steps. ss at
-40 C starts at 2 and ff at -40 C at 3: stepping 1 stops there (ss at 104 ns; ff, like every
fixed cap tried, within 52 ns). The table's ff, -40 C column was made under 1e-17 C; under
3e-17 C the same deck reads 587.9, 607.5 and 202.1 ps and the same counts and power
(development runs on 956b121).

Bench `mmd` at tt, ss and ff, both temperatures (transistors):

| figure | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| count_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| cycles_checked | 52 | 52 | 52 | 52 | 52 | 52 |
| count_errors_3g6 | 0 | 0 | 0 | 0 | 0 | 0 |
| cycles_checked_3g6 | 4 | 4 | 4 | 4 | 4 | 4 |
| sample_after_out_ps | 585 | 581.2 | 579.6 | 577.1 | 588.2 | 584.8 |
| sample_before_out_ps | 608.5 | 611 | 613.5 | 613.5 | 607.4 | 609.1 |
| out_high_ps | 205.5 | 204.9 | 205.1 | 206.3 | 202.2 | 203.6 |
| power_mw | 0.02333 | 0.02592 | 0.01957 | 0.02155 | 0.02856 | 0.03092 |
| max_step_ps | 8 | 8 | 8 | 8 | 8 | 8 |
| stepping | 1 | 1 | 2 | 1 | 3 | 1 |

ngspice CPU in the clean-clone CI run of 5c78b43 (every other bench running beside it): 245 to
298 s for the runs under the cap, 477 s at ss, -40 C (the stopped run and Gear's), 778 s at ff,
-40 C (all three attempts); 39 CPU-minutes for the six, against the 25 that CI's budget allots
this bench (33 in the clean-clone CI run of 0b3f5b2, the same decks on a less loaded machine).
With each run starting at the stepping that finishes it, the six took 25 CPU-minutes (209 to
428 s a run, ff at -40 C the most) in development runs on 956b121 on a machine loaded to about
10 on 8 cores, where the former order of attempts takes about 30.

#### Whole order (`make mmd-full`)

Every ordered pair of moduli 7..16, repeats included (de Bruijn order B(10, 2), 101 cycles after
the two of the reset), one run per corner, temperature and input frequency, outside CI, with the
bench's drivers, loads and stepping: all twelve runs made on the present hutil_mmd, no wrong
cycle in any.

<!-- mmd-full table: generated by `python3 benches/mmd.py table`; do not edit -->

| corner | temp (C) | 5.0 GHz wrong / cycles | 2.0 GHz wrong / cycles | wrong cycles (previous->asked counted) | stepping | CPU-minutes |
| --- | --- | --- | --- | --- | --- | --- |
| tt | -40 | 0 / 103 | 0 / 103 | none | 8 ps cap | 26.9 |
| tt | 125 | 0 / 103 | 0 / 103 | none | 8 ps cap | 25.8 |
| ss | -40 | 0 / 103 | 0 / 103 | none | 8 ps cap; 8 ps chgtol 1e-17 | 49.9 |
| ss | 125 | 0 / 103 | 0 / 103 | none | 8 ps cap | 25.8 |
| ff | -40 | 0 / 103 | 0 / 103 | none | 8 ps chgtol 1e-17 | 68.7 |
| ff | 125 | 0 / 103 | 0 / 103 | none | 8 ps cap | 27.9 |

Whole order B(10, 2) over 7..16 after the reset cycles, one run a corner,
temperature and frequency; 225 CPU-minutes in all.

<!-- mmd-full table end -->

### Clocked comparator (bench cmp)

Bench cmp (benches/cmp.py, its decks benches/cmp_offset.sp and benches/cmp_timing.sp) runs
hutil_cmp on transistors, seventeen runs a corner, two at a time. Offset: the eight drawn dies
(seeds 1 to 8, 25 mV on every transistor line, each line's draw from the seed, the cell and its
instance name), one deck a die and a temperature, -40 and 125 C on the corner's process, supply
and passives. Each die's clk
comes from a kit inverter, out drives a kit inverter, and each pin is driven through 200 ohm from
a level about vdd/2 that a servo in the bench moves between decisions: 16 mV, then halving steps
to 0.25 mV, a successive approximation over +-31.75 mV in 8 decisions at a 1.2 ns clock. The
switching point (inp - inn, read at the pins just before each clk edge) lies midway between the
highest input decided 0 and the lowest decided 1, bracketed within 0.6 mV or the run fails.
Timing: the nominal cell at the corner's own temperature at 125 MHz (REF/2), clk through two kit
inverters, each input through 10 k from its level: out set low by a -20 mV decision, then +1 mV
and -1 mV, each of which must toggle out (decision_ps: clk 50 % to out 50 %, the slower of the
two edges), then one input at 0.15 V and at vdd - 0.15 V against vdd/2 on the other, both ways
(decision_errors counts the wrong ones of all seven). kick_fc is the largest charge either input
draws through its 10 k in the evaluation half of a 1 mV decision, kick_diff_fc the largest
difference between the two inputs', kick_net_fc the largest left after the precharge (a window
from 0.2 of a period before the clk edge to 0.7 after it). power_uw is the cell's supply over the
two 1 mV periods, clk_power_uw the charge that its clk pin takes from its driver at a rising
edge (the net charge over a quarter period either side) times vdd and the clock rate,
power_total_uw their sum. The offset decks run under a 7 ps cap and stop just after the last
decision's read; the timing deck's steps are held to about 10 ps around its clk edges and level
changes by breakpoints (a source on a node of its own), 50 ps between.

Bench `cmp` (`signoff sim signoff/hutil.toml cmp --corner X`, transistors, on the cell of this
section; development runs of the bench as committed with this table, one corner at a time on a
machine loaded to about 9), offsets in mV, inp - inn at the switching point:

| seed | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| 1 | -3.87 | -5.12 | -3.87 | -5.37 | -4.12 | -5.12 |
| 2 | -2.87 | -2.62 | -2.87 | -2.61 | -2.62 | -2.37 |
| 3 | -2.88 | -2.38 | -2.89 | -2.12 | -2.87 | -2.38 |
| 4 | 0.12 | -0.63 | 0.37 | -0.63 | 0.12 | -0.88 |
| 5 | -0.12 | -1.62 | 0.13 | -2.35 | -0.38 | -1.87 |
| 6 | -0.88 | -2.12 | -0.62 | -2.36 | -0.88 | -2.12 |
| 7 | 2.12 | 1.88 | 2.12 | 1.38 | 1.87 | 1.88 |
| 8 | -0.12 | -0.37 | -0.12 | -1.09 | -0.12 | -0.37 |

| figure | tt | ss | ff |
|---|---|---|---|
| offset_mv_worst | 5.11986 | 5.37375 | 5.12455 |
| offset_seed_worst | 1 | 1 | 1 |
| offset_temp_worst | 125 | 125 | 125 |
| decision_ps | 167.18 | 185.303 | 157.593 |
| decision_rise_ps | 167.18 | 185.303 | 157.593 |
| decision_fall_ps | 152.345 | 163.893 | 145.496 |
| decision_errors | 0 | 0 | 0 |
| kick_fc | 4.41818 | 3.97029 | 5.32353 |
| kick_diff_fc | 0.00855881 | 0.00660822 | 0.0120663 |
| kick_net_fc | 0.0139755 | 0.0320806 | 0.00694923 |
| power_uw | 3.9692 | 3.76006 | 4.57571 |
| clk_power_uw | 0.138326 | 0.111926 | 0.181671 |
| power_total_uw | 4.10753 | 3.87199 | 4.75738 |
| offset_stepping_m40 | 2 | 1 | 2 |
| offset_stepping_p125 | 1 | 1 | 2 |
| timing_stepping | 1 | 1 | 1 |
| ngspice CPU-seconds | 240 | 226 | 308 |

Every row of the comparator (cmp_offset, cmp_decision, cmp_decisions, cmp_power) is met at tt, ss
and ff in these runs. Seed 1 is the worst die at every corner, at 125 C. The dies' mean offset is
-1.0 to -1.9 mV, about one standard error of eight dies from the nominal cell's: -0.02 mV at -40
and at 125 C, tt (a development deck: bench cmp's offset deck with the nominal cell alone, its
servo started 0.1 mV off balance, since the symmetric cell at exactly zero input stays balanced in
the simulator). The timing deck's +-1 mV decisions came out right on the nominal cell at each
corner's own temperature. The pins' drive moved the offsets: through 2 k in place of 200 ohm
(bench cmp at tt, the same cell) the worst was 6.62 mV (seed 1, 125 C), the pins still moving at
the decisions (Design failures, hutil_cmp). The stepping figures give the attempt that ran, the
greatest of a temperature's eight dies (offset: 1 a 7 ps cap, 2 a 5 ps cap, 3 the same with
chgtol = 1e-17 C, 4 a 2 ps cap, each after a stop; timing: 1 the breakpoints with 50 ps between,
then uniform 10 and 5 ps caps).

Against the previous runs (the eight dies in one deck a temperature under a 5 ps cap, first clk
edge 0.4 ns after the supplies' rise: 462, 459 and 605 CPU-seconds when run again here), 40 of
the 48 offsets agree within 0.01 mV. Seven moved by one step of the search (0.23 to 0.27 mV: tt
-40 C seed 6, 125 C seeds 1 and 8, ss -40 C seed 5, 125 C seed 8, ff -40 C seeds 2 and 7); in
each the two records bracket the switching point from either side, within 0.01 mV of a level
both searches tried, where the steps' rounding decides that decision. The worst at tt is now 5.12 mV (4.87 before).
ss, 125 C seed 4 moved from 0.08 to -0.63 mV: the previous run's first decision, at 0.4 ns of
precharge after the start from 0 V, came out against two later decisions of the new run
(Design failures, hutil_cmp). The decision times moved by -1.1 to -1.7 ps (steps near the edge
moved them by up to +-1.6 ps between development runs at tt), kick_fc by under 0.3 %, power_uw
by under 0.3 %. clk_power_uw fell from 0.37, 0.21, 0.29 uW to 0.14, 0.11, 0.18: the previous
figure integrated the trapezoidal rule's point-to-point ringing of the pin's current (Design
failures, hutil_cmp); power_total_uw with it.

Common mode (development deck through bench cmp's timing deck, nominal cell, tt, 25 C): +-1 mV
about 0.15 V resolved in 511 and 495 ps (rising and falling out), about 0.55 V in 112 and 97 ps.
The offset at those common modes was not run.

Kickback: both inputs draw 4.0 to 5.3 fC through 10 k at each decision (the tail's turn-on and
dp and dn's fall, through the pair's gate capacitance), within 0.012 fC of each other, and the
precharge gives it back to within 0.03 fC. On the filter's C2 (2 pF) alone, 4.4 fC would be a
2.2 mV step of VCTRL at each decision, returned half a clock period later. The spur with the
comparator acting on VCTRL (R50) was not run: hutil_top does not wire the comparator yet.

### Closed loop (bench loop)

The whole loop on transistors costs about 14 s of wall time per simulated ns at tt (28 ns of the
full deck in 393 s on one thread at a 2 ps maximum step), so settling and 32 judged REF cycles
(about 400 ns) would take about 95 minutes a corner. The bench therefore uses the
specification's two-run form, each figure naming its run:

- **run settle** (figures settle_*): bias, PFD, charge pump and filter on transistors; the
  oscillator and dividers as behaviour fitted at that corner (XSPICE d_osc on the band's tuning
  curve from the VCO and divider on transistors, halved; the MMD's counting, latency and reset
  behaviour around the real modulator hutil_mash11 in d_cosim; FB through two kit inverters into
  the PFD and the logic's clock-pin gate, as in run tr). N = 14.4 (3.6 GHz), preset band and
  VCTRL from this corner's VCO curve, REF about 160 ps off FB at the start; 400 ns after the PFD
  starts, the last 32 REF cycles judged: mean output frequency within 1 MHz and the FB-to-REF
  phase error, less the modulator's own quantisation rebuilt from the counted FB intervals,
  within +-100 ps. The mean raw phase error there is the loop's static phase offset.
- **run tr** (figures tr_*, power_*, ref_spur_dbc): every block on transistors (hutil_top) with
  the modulator acting through d_cosim into the MMD's pins by kit inverters, started in lock
  (VCTRL at the preset, REF aligned with the third FB edge after the MMD's reset as the preset's
  frequency places it, within half an OUT2 period) plus a small phase error, ten REF cycles:
  every FB cycle counts the modulus asked (one cycle after it was put on the pins), OUT2 has
  exactly half the VCO's edges, and in every REF cycle whose phase error is 25 ps or more the
  filter's total charge (C1, C2, C3, their wire loads and VCTRL's load) moves the way that
  cancels it, by 1/2 to 2 times Icp x (error - static phase offset of run settle), read from
  0.5 ns before the earlier edge to 1 ns after the later. Power is the IP's supply over the last
  seven cycles, and each block's from a 0 V source on its supply pin in the same run; the
  reference spur is read from OUT2's edge times there (phase-modulation line at 250 MHz, Hann
  window), and only when run tr shows lock.

Every run starts from the operating point of its whole deck with the charge pump's output held
at the preset VCTRL, so the bias, the charge pump's balance and the filter start settled;
the MMD leaves reset 5 ns after the start, and the PFD in the REF period before the first
counted edge, with FB low and 1 ns or more from its edges. REF comes through two kit inverters,
each reset and the static controls through one. Run tr's maximum step is 2.75 ps, 50 steps a
cycle of the VCO at 7.2 GHz (the modulator link's adc_bridge samples FB at the simulator's time
points, up to one step late); run settle's is 7 ps (at 10 ps ngspice stalled at FB's edges at
tt, under Gear's method too), and a run settle that stops with 'timestep too small' is run again
at 5 ps, then at 3.5 ps. Both runs take every time point at their maximum step, so a run's cost
is its simulated time over its step (ngspice's statistics at the end of each run's log): at 3.5
and 2 ps the two runs took 19.1 and 18.8 CPU-minutes at tt, at 7 and 2.75 ps 10.2 and 13.8
(Closed loop's figures below).
Run settle reads no supply current, so its supplies are vdd behind 1 mOhm in Norton form: with
ideal sources the balanced pump's deck stopped at some of REF's edges, where the step fell to
about 1e-21 s and the sources' branch currents did not converge (doc/failures.md); run tr keeps
ideal sources, since it reads the IP's power from them. The two runs go side by side, one ngspice
thread each.

The modulator reaches the transistors through a link: FB passes a kit inverter (the logic's
clock-pin gate, so that FB carries a real load) into an adc_bridge and d_cosim running
hutil_mash11 in Icarus, whose moduli leave through dac_bridges with 15 ps edges and kit inverters
onto m0..m4; both inversions are undone in the digital domain. The d_cosim delay is the logic's
clock-to-output (a kit flip-flop's clock-to-q and the 5-bit add), 80 ps, and every bridge delay
is set in ps, never left at the 1 ns default. `make mash-link` runs the link alone: 1024 FB
cycles at N = 14.4, M read on the kit inverters' outputs and compared cycle by cycle with the
modulator's equations.

locked = 1 when run settle locks and run tr shows no count error, the divide-by-two and no
correction of the wrong sign or size. The charge pump runs at the logic's trim code for the
preset band. model_error_pct is the larger of the loop model's gaps from the two runs: its
phase-error trajectory from run settle's start against run settle's, and its charge per cycle
against run tr's, each as a share of the run's initial step.

Bench `loop` at tt, ss and ff (settle_*: run settle; tr_*, power_*, ref_spur_dbc: run tr on
transistors; preset_*: band runs of the VCO and divider on transistors; trim_code: the logic's
band-to-trim code for the preset band; model_error_*: the loop model from each run's start):

| figure | tt | ss | ff |
|---|---|---|---|
| preset_band | 4 | 0 | 12 |
| preset_vctrl_mv | 270 | 240.9 | 298.2 |
| trim_code | 1 | 2 | 1 |
| settle_initial_phase_error_ps | -160.6 | -161.1 | -160.9 |
| settle_phase_error_ps | 7.413 | 4.307 | 12.9 |
| settle_freq_error_khz | 35.86 | 96.58 | -185.4 |
| settle_lock_time_ns | 183.9 | 203.9 | 163.9 |
| settle_static_phase_offset_ps | 4.868 | 7.949 | -0.7508 |
| settle_vctrl_mv | 270 | 241 | 298.2 |
| settle_locked | 1 | 1 | 1 |
| settle_m_count_14 | 18 | 18 | 18 |
| settle_m_count_15 | 13 | 13 | 13 |
| tr_initial_phase_error_ps | -224.2 | 117.7 | -294.6 |
| tr_count_errors | 0 | 0 | 0 |
| tr_cycles_counted | 9 | 9 | 9 |
| tr_divide_by_two | 1 | 1 | 1 |
| tr_corrections_judged | 10 | 10 | 9 |
| tr_correction_sign_errors | 0 | 0 | 0 |
| tr_correction_size_errors | 0 | 0 | 0 |
| tr_correction_ratio_min | 0.8577 | 1.034 | 0.9711 |
| tr_correction_ratio_max | 1.22 | 1.264 | 1.119 |
| tr_m_count_14 | 3 | 4 | 3 |
| tr_m_count_15 | 3 | 3 | 4 |
| power_mw | 0.7287 | 0.5392 | 1.038 |
| power_bias_mw | 0.02233 | 0.01687 | 0.03099 |
| power_pfd_mw | 0.00243 | 0.002384 | 0.002922 |
| power_cp_mw | 0.1034 | 0.09503 | 0.1435 |
| power_lpf_mw | 4.336e-07 | 3.181e-06 | -3.778e-07 |
| power_vco_mw | 0.3026 | 0.1906 | 0.4908 |
| power_ilfd_mw | 0.06551 | 0.0449 | 0.1026 |
| power_mmd_mw | 0.02266 | 0.02005 | 0.02689 |
| power_outbuf_mw | 0.2098 | 0.1694 | 0.2404 |
| ref_spur_dbc | -63.54 | -44.42 | -54.33 |
| locked | 1 | 1 | 1 |
| model_error_settle_pct | 1.975 | 1.204 | 1.441 |
| model_error_tr_pct | 6.268 | 18.6 | 2.969 |
| model_error_pct | 6.268 | 18.6 | 2.969 |

Run tr's REF is placed by arithmetic within half an OUT2 period, so its initial phase error
(tr_initial_phase_error_ps) differs from corner to corner; the spur is read over the last seven
cycles of run tr, where at ff the loop is still correcting that start.

Bench loop at run settle's 7 ps and run tr's 2.75 ps maximum steps (`signoff sim` at each corner
on 9e9ac0e, development runs, machine loaded to about 5 to 9; ff's run settle at 5 ps after a
stall), against the same bench at 3.5 and 2 ps at tt (956b121 with ngspice's statistics added),
the convergence check of the cheaper steps. Run tr's spur does not converge with the step: at tt it read
-58.67 dBc at 2.75 ps, -62.07 at 2 ps and -64.08 at 1.5 ps, the model's agreement 3.75, 2.90 and
2.59 % (bench loop at tt on f4c1718, and the same with run tr at
1.5 ps, development runs): the coarser step reads the spur and the gap higher, so the rows'
figures at 2.75 ps err on the side of the bound; run tr at 1.5 ps costs about twice as much.

| figure | tt, 3.5 / 2 ps | tt | ss | ff |
|---|---|---|---|---|
| preset_band | 4 | 4 | 0 | 12 |
| preset_vctrl_mv | 270 | 270 | 240.9 | 298.2 |
| trim_code | 1 | 1 | 2 | 1 |
| cal_code | 12 | 12 | 10 | 12 |
| settle_initial_phase_error_ps | -160.6 | -159.9 | -159.5 | -160.3 |
| settle_phase_error_ps | 7.449 | 7.241 | 4.298 | 13.15 |
| settle_freq_error_khz | 26.17 | 13.86 | 102 | -229.6 |
| settle_lock_time_ns | 183.9 | 183.9 | 203.9 | 163.9 |
| settle_static_phase_offset_ps | 3.119 | 3.101 | 9.601 | -2.892 |
| settle_vctrl_mv | 270 | 270 | 241 | 298.2 |
| settle_locked | 1 | 1 | 1 | 1 |
| settle_m_count_14 | 18 | 18 | 18 | 18 |
| settle_m_count_15 | 13 | 13 | 13 | 13 |
| tr_initial_phase_error_ps | -224 | -214.6 | 126.9 | -285.1 |
| tr_count_errors | 0 | 0 | 0 | 0 |
| tr_cycles_counted | 9 | 9 | 9 | 9 |
| tr_divide_by_two | 1 | 1 | 1 | 1 |
| tr_corrections_judged | 10 | 8 | 10 | 9 |
| tr_correction_sign_errors | 0 | 0 | 0 | 0 |
| tr_correction_size_errors | 0 | 0 | 0 | 0 |
| tr_correction_ratio_min | 0.9116 | 0.9796 | 1.014 | 1.011 |
| tr_correction_ratio_max | 1.167 | 1.152 | 1.252 | 1.147 |
| tr_m_count_14 | 3 | 3 | 4 | 3 |
| tr_m_count_15 | 3 | 3 | 3 | 4 |
| power_mw | 0.7477 | 0.7482 | 0.5547 | 1.061 |
| power_bias_mw | 0.02392 | 0.02392 | 0.01807 | 0.03319 |
| power_pfd_mw | 0.002467 | 0.002473 | 0.002418 | 0.002976 |
| power_cp_mw | 0.1207 | 0.121 | 0.1092 | 0.1637 |
| power_cmp_mw | 6.753e-05 | 6.742e-05 | 0.0001342 | 6.953e-05 |
| power_lpf_mw | 4.249e-07 | 3.701e-07 | 3.022e-06 | -3.252e-07 |
| power_vco_mw | 0.3026 | 0.3027 | 0.1907 | 0.491 |
| power_ilfd_mw | 0.06552 | 0.06551 | 0.04491 | 0.1026 |
| power_mmd_mw | 0.02267 | 0.0227 | 0.02005 | 0.02689 |
| power_outbuf_mw | 0.2098 | 0.2098 | 0.1693 | 0.2402 |
| ref_spur_dbc | -62.07 | -58.67 | -44.12 | -55.91 |
| locked | 1 | 1 | 1 | 1 |
| model_error_settle_pct | 1.169 | 1.421 | 0.9375 | 2.551 |
| model_error_tr_pct | 2.899 | 3.748 | 16.08 | 2.264 |
| model_error_pct | 2.899 | 3.748 | 16.08 | 2.551 |
At tt run settle's figures moved by little: the first counted edge's phase error 0.7 ps, the
largest error in the judged window 0.2 ps, its mean frequency 12 kHz (0.4 ps over the window's
span), the static offset 0.02 ps and VCTRL 0.003 mV; the lock time and the counts are unchanged.
Run tr's start moves with its step: the rings run 14 ns from the operating point before the first
counted edge, and 0.07 % of their period over that time puts REF 9.4 ps nearer FB at tt, so the
ten cycles correct a different start (8 of them 25 ps or more, 10 before). The reference spur read
over them moved from -62.1 to -58.7 dBc at tt (within 0.4 dB in each run for OUT2's crossings read
at 0.25 to 0.45 V, so not the reading's interpolation), the model's gap from run tr from 2.9 to
3.7 %, power by 0.07 %. At ff run settle stopped at 7 ps at the PFD's reset release (9.66 ns,
'timestep too small') and ran through at 5 ps, so ff's settle_* figures are from 5 ps. Cost of
both runs (CPU-minutes, from ps beside the runs): tt 10.2 and 13.8 (bench 27.5, 18.4 minutes of
wall time), ss 9.5 and 12.3 (bench 24.0, 14.1 minutes), ff 0.3 to the stall and 17.7 at 5 ps, and
18.8 (bench 39.9, 21.2 minutes); at 3.5 and 2 ps at tt 19.1 and 18.8 (bench 41.3, 25.7 minutes).

#### Bench loop on the pump's worst die

`make loop-dies` runs bench loop with HUTIL_DIE_SEED set (not in `make test`, nor in CI):
hutil_cp, hutil_pfd and hutil_bias carry that seed's draws, cp seeds' own (25 mV on every
transistor line, each from seed, cell and instance name), so the die is cp seeds' die of that
seed; the pump runs at the code cp seeds' calibration finds on it at the corner; both runs start
from the nominal die's operating point (.nodeset); run tr judges a correction's size against
the die's pump current (the mean of its UP and DN at mid-window after calibration, under the
trim law); and the loop model runs on the die's pump, the nominal pump's curves times the die's
UP and DN at mid-window over the nominal's there (as bench model passes its dies), with the
nominal PFD's reset pulse and switch charge. The dies are each corner's worst of seeds 1 to 8 by
cp seeds standalone at that corner on the cells of 47b70bd (Charge pump over dies): the largest
|UP/DN mismatch| at mid-window after calibration, and the largest |Icp x R1| error where another
seed has it. At ff seeds 1, 2 and 4 read -0.20, +0.20 and -0.21 %, so the UP/DN pick there is a
near tie. Runs: bench loop on the die, the runs make loop-dies makes, development runs on 47b70bd
(ss; the decks started from ngspice's own operating point) and e46ad0a (tt and ff, from the
nominal's), machine loaded to about 5 to 8; ss's die 1 again on c84eda6 (bench code as
e46ad0a's, from the nominal's operating point) read the same figures within 0.001 dB and
0.001 %, and its CPU.

| corner | seed | worst by | code (nominal die's) | UP/DN | Icp x R1 | locked | ref spur | model agreement (settle / tr) | lock time | static phase offset | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 1 | UP/DN | 17 (10) | -3.23 % | -8.27 % | 1 | -45.09 dBc | 9.86 % (2.09 / 9.86) | 207.9 ns | 15.19 ps | 46.1 min |
| ss | 2 | Icp x R1 | 23 (10) | -1.40 % | -8.75 % | 1 | -44.68 dBc | 15.34 % (3.23 / 15.34) | 203.9 ns | 6.41 ps | 39.2 min |
| tt | 4 | UP/DN | 20 (12) | -0.42 % | -1.58 % | 1 | -64.36 dBc | 6.92 % (3.67 / 6.92) | 183.9 ns | 7.61 ps | 41.0 min |
| tt | 7 | Icp x R1 | 15 (12) | -0.10 % | -4.96 % | 1 | -62.62 dBc | 4.75 % (4.20 / 4.75) | 183.9 ns | 4.72 ps | 40.2 min |
| ff | 4 | UP/DN | 20 (12) | -0.21 % | +2.59 % | 1 | -52.72 dBc | 3.59 % (1.66 / 3.59) | 163.9 ns | 1.47 ps | 41.1 min |
| ff | 2 | Icp x R1 | 34 (12) | +0.20 % | +4.93 % | 1 | -53.71 dBc | 3.51 % (3.02 / 3.51) | 163.9 ns | -1.46 ps | 45.4 min |

Rows ref_spur (at most -35 dBc) and model_agreement (at most 20 %) hold on every die run. The
nominal die in the clean-clone CI run of 1632d81 read -62.1 / -44.4 / -53.3 dBc and 2.9 / 15.1 /
2.1 % at tt / ss / ff, lock times 183.9 / 203.9 / 163.9 ns: the dies move the spur by at most
2.3 dB (the worst, ff's die 4, 0.6 dB above the nominal) and the agreement by at most 5.2
points (the largest, ss's die 2, 0.2 points over the nominal's 15.1 %); the lock times are the
nominal's within 4 ns.
UP/DN, Icp x R1 and the code are the bench's own calibration of the die (die_cp_mismatch_pct,
die_cp_icp_r1_pct, cal_code), the same as cp seeds' standalone runs. The static phase offset
(run settle's mean raw error) moves more than the pump's mismatch gives: ss's die 1 reads 15.19
ps and die 2 6.41 ps, where 1.8 % of mismatch between them over a reset pulse of about 60 ps
gives about 1 ps; the drawn PFDs' UP and DN widths differ by +3.5 ps on seed 1 and -3.9 ps on
seed 2 at ss (cp seeds' PFD deck on seeds 1 to 8, each PFD loaded by the pump's gates as
inverters; development run), which the model does not take (one reset pulse for UP and DN); the
share of each is not shown. A die run costs about as much
as a nominal corner (bench loop on the cells as drawn at tt on e92e66f, beside the die runs:
40.4 CPU-minutes, spur -62.10 dBc, agreement 2.89 %, as CI's) plus the two calibrations (the die's and the nominal die's, about a minute
side by side) and two operating points of the nominal decks (seconds): 25 to 33 minutes of wall
time each, two at a time (four ngspice runs).

### Charge pump over dies (cp seeds)

Each die: a drawn hutil_bias feeding a drawn hutil_cp, 25 mV on every transistor line, the
calibration run by the logic's rule (trim code 4), then UP and DN at mid-window at the code found
(Design of the blocks, Loop model (bench model)). Icp x R1 is against 80 uA x 3.3 k with
R1 = rscale x 3.3 k. The tables below took the comparator's offset as 0. cp seeds now decides
each die against its own comparator's switching point (hutil_cmp drawn for the same seed,
measured at the corner's temperature by bench cmp's offset deck); at ss, 125 C those read -5.37,
-2.61, -2.12, +0.08, -2.34, -2.35, +1.38 and -1.36 mV for seeds 1 to 8 (about a third of a code
step at most), and every die's code and figures came out as in the table (benches/cp_seeds.py
standalone at ss on c144309, development run).

| corner | UP/DN mismatch, worst of seeds 1-8 | Icp x R1 against nominal | codes found | saturated | nominal die's code | run |
|---|---|---|---|---|---|---|
| tt (25 C) | 0.42 % (seed 4; nominal die -0.06 %) | -4.96 to -0.83 % | 6 to 37 | 0 of 8 | 12 | benches/cp_seeds.py standalone at tt on bbf9ce5 |
| ss (125 C) | 3.23 % (seed 1; nominal die -1.72 %) | -8.75 to -6.68 % | 5 to 30 | 0 of 8 | 10 | benches/cp_seeds.py standalone at ss on 6ee6e92 |
| ff (-40 C) | 0.21 % (seed 4; nominal die +0.02 %) | -1.06 to +4.93 % | 6 to 43 | 0 of 8 | 12 | benches/cp_seeds.py standalone at ff on bbf9ce5 |

The pump is that of 6ee6e92 in all three runs (bbf9ce5 changes only a planted fault's patch):
the law (16 + code)/14 and A3's inputs in eight lines a side, its loads and mirrors degenerated
(Charge pump (hutil_cp)). Per die, seeds 1 to 8:

| corner | mismatch % | Icp x R1 % | code |
|---|---|---|---|
| tt | -0.38, +0.11, -0.12, -0.42, -0.06, -0.34, -0.10, -0.01 | -3.20, -1.12, -2.41, -1.58, -0.95, -0.83, -4.96, -1.48 | 21, 29, 15, 20, 14, 37, 15, 6 |
| ss | -3.23, -1.40, -2.62, -3.17, -2.59, -2.73, -2.86, -1.49 | -8.27, -8.75, -7.92, -7.19, -6.68, -7.37, -7.12, -7.26 | 17, 23, 14, 19, 12, 30, 15, 5 |
| ff | -0.20, +0.20, -0.02, -0.21, -0.02, -0.12, +0.08, -0.05 | +1.20, +4.93, +3.23, +2.59, +3.10, +4.47, -1.06, +3.79 | 25, 34, 15, 20, 14, 43, 15, 6 |

Nominal die: tt -0.06 %, -1.35 %, code 12; ss -1.72 %, -8.33 %, code 10; ff +0.02 %, +2.01 %,
code 12. Every die's code lies inside the range with room: the highest, seed 6 at ff (code 43),
takes 0.75 of code 63's current, the lowest, seed 8 (code 6), 1.38 of code 0's. ss and ff's
Icp x R1 follow vdd/2 (0.665 and 0.735 V against 0.7); the search keeps the largest code not too
large, so a die sits up to a step (3 to 6 % at these codes) below its target, besides what the
nominal die reads (-1.35 % at tt). ss's UP/DN leans
negative on every die by about 1.7 %: the fast legs' leakage into dum at 125 C, which the balance
takes as current (the nominal die at ss with the fast legs removed reads 0.00 %; not mended,
inside the 5 % target: parking the legs on bo while not fast read -0.67 to +0.23 % at ss, but
bench model's DC deck at ff then found no operating point entering fast gear, so it was taken
back; Design failures, hutil_cp and hutil_bias). At ff, six of the nine dies' ladder decks stalled at a code's edge and
ran again from 0 V under Gear's method (the known trap). Cost: the tt run took 9.6 CPU-minutes
for the eight dies and the nominal one (3.5 minutes on three threads, machine shared); the pump
now has 676 transistor lines.

At the corners' other temperature ends (development runs of benches/cp_seeds.py standalone on the
same pump): ss at -40 C, codes 6 to 47 (nominal die 14), UP/DN 0.34 % worst, Icp x R1 -7.94 to
-5.25 %; ff at 125 C, codes 4 to 26 (nominal die 9), UP/DN -1.09 to -3.42 % (the same leakage),
Icp x R1 +0.93 to +3.78 %; none saturated. The nominal die's hold deck (bench model's form, run
alone at the nominal die's code, C1 from 0 V): the pump settles 185 ns after en at tt, 303 ns at
ss and 108 ns at ff (sequencer waits 384 ns), 40 ns after hold at ss and 0 at tt and ff, the held
VCTRL's error 1.46, 9.40 and 1.87 mV; the pump before these changes read 308 ns, 41 ns and
9.40 mV at ss in the same deck. Bench model's DC deck run alone on the nominal die (trim 4): Icp
75.8 to 79.3 uA at the window's ends at tt, fast gear 303 to 317 uA; 58.0 to 62.5 and 231 to
248 uA at ss; 99.4 to 102.7 and 398 to 411 uA at ff. Its PFD and pump deck at tt: reset pulse
42.0 ps, charge at zero lag -0.077 fC, +-100 ps of lag +7.92 and -8.01 fC.

Bench model on the merged revision with the dies passed to the model (development runs on
44249f3, machine loaded to 7 to 13): at tt bandwidth 5.48 to 7.04 MHz and peaking 1.00 dB at most
over the 65 channels, each the worst over the nominal pump and the eight dies; cold start
2.454 us, hops 0.352 to 0.684 us, jitter 4.27 ps; 44.8 CPU-minutes. At ss 4.89 to 7.67 MHz and
0.85 dB at most, cold start 2.406 us, hops 0.32 to 0.86 us, jitter 6.34 ps, its cp seeds the same
dies as the standalone run above; 22.1 CPU-minutes. ff was not run there (its cp seeds standalone,
above). The clean-clone CI run of 1632d81 (SIGNOFF PASS) read the same dies at tt, ss and ff in
bench model, and over them bandwidth 5.48 to 7.04 / 4.89 to 7.67 / 6.64 to 7.72 MHz and peaking
1.00 / 0.85 / 1.22 dB at most at tt / ss / ff; bench model took 36.6 / 18.6 / 24.5 CPU-minutes;
bench loop locked at every corner (lock time 183.9 / 203.9 / 163.9 ns, spur -62.1 / -44.4 /
-53.3 dBc, model against transistors 2.9 / 15.1 / 2.1 %); the pump's fault (rcal doubled) read
2.34 to 3.65 MHz. Bench loop on 8a42ccb (the law and A3 before these, run settle's supplies in Norton form):
tt locked, lock time 183.9 ns, spur -62.1 dBc, power 0.748 mW, model against transistors 2.0 %;
ss locked, spur -44.3 dBc, power 0.554 mW, model 14.8 %; ff locked, lock time 163.9 ns, spur
-53.6 dBc, power 1.061 mW, model 2.0 %.

Before this law and A3 (the law (24 + code)/22, A3's devices single lines; bench model at tt on
e3bc0de, cp seeds standalone at ss on 9cbf73d and at ff on 9cbf73d and be37caf): UP/DN 1.52 % at
tt, 5.23 % at ss (seed 4), at ff seeds 2 and 6 at code 63 still short (seed 6 Icp x R1 -15.54 %).

Bench model at tt on e3bc0de (the law and A3 before these), on the nominal die at code 20: bandwidth 6.50 to 6.74 MHz, peaking 0.86
to 0.93 dB, cold start 2.454 us, hops 0.352 to 0.684 us (divider never out of lock), jitter
4.26 ps; the pump's settling after en 188.8 ns (sequencer waits 384 ns), after hold 0 ns; held
VCTRL's error 1.39 to 1.48 mV; Icp 76.3 to 79.9 uA at the window's ends, fast gear 305 to 319 uA;
bias start-up and restart 0 failures. Bench model used 37.1 CPU-minutes at tt (12.7 before the
balance and the calibration): the pump has 628 transistor lines, and each die of the seeds takes
three to four calibration runs and one at its code, a die without an operating point some
4 CPU-minutes more.

Calibration step: on the nominal die at tt (cp seeds standalone on bbf9ce5, its ladder 32, 16,
8, 12, 14, 13 at 12 ns a code) csense comes within 0.5 mV of its value at the code's end in 9.6 ns
and within 2 mV in 7.9 ns after the search's largest change (32 to 16, 148 mV; a step is 12.6 mV
at code 13), the smaller changes within 0.5 mV in 7.1 to 9.9 ns; at ss (on 6ee6e92) within 2 mV
in 10.4 ns (32 to 16, 112 mV), at ff within 0.5 mV in 8.6 ns. Under the earlier law (bench model
at tt on e3bc0de) 32 to 16 took 10.1 ns to 0.5 mV.
The logic can give each step four REF cycles (16 ns). The range: code 0 to 63 give 0.57 to 2.82
times the current at code 12, a step of 1/(16 + code): 6.3 % at code 0, 3.6 % at 12, 1.3 % at 63.

### The pump's calibration with the logic in the loop (`make cp-cal-tr`)

The product's calibration on transistors, the logic and the comparator acting: hutil_bias,
hutil_cp and hutil_cmp on transistors wired as hutil_top wires them (cref on the comparator's
inp, csense on its inn, hutil_top's wire loads), hold high, trim code 4, out held by the pump's
buffer on 2 pF, and hutil_cpcal by d_cosim under Icarus on a 250 MHz REF through two kit
inverters and its clock-pin gate; icp_cal, cal_en and cal_clk reach cal0..cal5, calen and the
comparator's clk through dac bridges and kit inverters, and icmp comes back through a kit
inverter's input and an adc bridge into the logic's two flops (benches/cp_cal_tr.sp, filled by
benches/cp_cal_tr.py; tb/hutil_cpcal_cosim.sv). The bench gives reset, start_take and search as
a cold start does, PRECHARGE cut to one REF cycle (the deck starts at the operating point of
PRECHARGE's state: code 32, calen low), PUMP_SETTLE at its reset value 32. The code and fail are
read from the logic's outputs once busy has fallen, and UP and DN at mid-window at that code
from the mismatch deck of cp seeds give Icp x R1. The rule's code is bench cp's (the nominal
die, comparator offset 0) and, for die 1, cp seeds' run_die with that die's comparator offset
(-5.37 mV at ss, 125 C).

| corner | die | code by the logic on transistors | code by the rule | steps | calibration, REF cycles (cal_en to busy's fall) | Icp x R1, logic's code (rule's) | UP/DN | runs |
|---|---|---|---|---|---|---|---|---|
| tt | nominal | 12 | 12 | 6 | 216 | -1.35 % (-1.35 %) | -0.06 % | make cp-cal-tr on 1d32baa; rule: signoff sim cp on c144309 |
| ss | nominal | 10 | 10 | 6 | 216 | -8.33 % (-8.33 %) | -1.72 % | make cp-cal-tr on 1d32baa; rule: signoff sim cp on c144309 |
| ff | nominal | 12 | 12 | 6 | 216 | +2.01 % (+2.01 %) | +0.02 % | make cp-cal-tr on 1d32baa; rule: signoff sim cp on c144309 |
| ss | drawn die 1 | 16 | 17 | 6 | 216 | -10.48 % (-8.27 %) | -3.28 % | make cp-cal-tr on 1d32baa; rule: cp seeds standalone at ss on c144309 |

hutil_cp carries 0.2 pF on csense (ccs), as on cref. Each decision follows the sign of cref -
csense just before the comparator's clock, less the die's comparator offset: at tt the path 32,
16, 8, 12, 14, 13 (code 12 at -4.36 mV not too large, 13 at +7.83 mV too large), at ss 32, 16,
8, 12, 10, 11 (11 at +2.56 mV too large); the comparator's kick moves csense 10 to 21 mV and cref
16 to 21 mV at each decision, and csense moves under 0.13 mV (nominal) and 0.74 mV (die 1) over
the 20 ns before each clock. Die 1 at ss: at code 17 cref - csense reads -2.89 mV after the
logic's 128 ns of settling, against -9.14 mV at the end of cp seeds' 12 ns dwell on the same die
(on c144309, before ccs), so its comparator (switching at -5.37 mV) finds code 17 too large and
the logic keeps 16, one step (3 %) below the ladder's code; csense still moved 0.2 to 0.7 mV over
the 20 ns before each of that die's clocks, so its current settles more slowly than the
nominal die's; the cause was not worked further. Icp x R1 -10.48 % is inside the target.

Before ccs (make cp-cal-tr on 1100ae6) the logic's code ended at 1 / 0 / 2 at tt / ss / ff and 2
on die 1 at ss (Icp x R1 -39.8 / -42.1 / -34.2 / -45.5 %): with about 30 fF on csense against
cref's 0.2 pF, the comparator's kickback (4.0 to 5.3 fC an input, alike on both) pulled csense
54 to 178 mV down at each decision against cref's 21 mV, so every decision saw csense below
cref, and the switching point sat where csense was 114 to 138 mV above cref (Design failures,
hutil_cp and hutil_bias).

Cost (ngspice CPU, one thread, machine shared, make cp-cal-tr on 1d32baa): the calibration
deck and the mid-window deck 655 + 14, 1256 + 8 and 1948 + 14 CPU-seconds for the nominal die at
tt, ss and ff and 591 + 9 for die 1 at ss: ss's deck stopped under its 100 ps cap and ran under
50 ps, ff's stopped under 100 and 50 ps and ran under 20 ps (the stops come as the comparator's
clk falls after a decision; 'timestep too small', no node named). Bench cp's rule took 67, 43 and
60 CPU-seconds at tt, ss and ff. The deck's cost is the transistors' evaluation at every REF
edge: 1,031 ns of a 250 MHz REF through kit inverters, some 3.5 Newton iterations a time point
(hutil_cmp's 647 lines and hutil_cp's 676, through OSDI). A step cap of 200 ps or 1 ns stopped
the deck at a REF edge 73 ns in at tt; the deck runs Gear's method at a 1e-16 C charge tolerance,
KLU, and ngspice's trtol back at 7 (it holds it at 1 with XSPICE devices). The tt deck under a
50 ps cap (development run on 1100ae6's deck) gave the same path and code, cref - csense before
each clock within 0.01 mV. At 11 to 33 CPU-minutes a die the deck is over the few CPU-minutes a
corner that bench cp could add to CI, so it is `make cp-cal-tr`, outside `make test`, and bench cp
and cp seeds keep the rule (csense and cref read in ladders of codes, each decision taken in
Python on the die's comparator offset).

### Loop model (bench model)

Bench model measures the blocks on transistors at its corner, four ngspice decks side by side,
one thread each, and writes the loop model's parameters (Design of the blocks, Loop model) into
its run folder:

- first, the calibration on the nominal die at the corner (cp_cal_code_nominal): every deck below
  runs the pump at that code, and the model's parameters carry it;
- the charge pump on hutil_bias: UP and DN currents against out (0.1 V to vdd - 0.1 V), every trim
  code in both gears, and the leakage, in one nested DC sweep; at rest, where both sources flow
  into the dummy node held at out by the balance, read in the sources' dummy-side switches (so UP
  equals DN there by construction; their difference at out on drawn dies is the seeds' figure);
- hutil_pfd into hutil_cp with out held at vdd/2: the reset pulse and the charge per REF cycle at
  FB lags of 0 and +-100 ps (the pump's offset and gain);
- bias, PFD, pump and filter from every node at 0 V, C1 at 0 V (FB at 450 MHz) or at vdd (FB at
  190 MHz): precharge, the search's hold with the PFD in reset, then hold released, for the
  pump's settling after en and after hold, the held VCTRL's error, vmid after en, the hold buffer
  and the R1 precharge switch;
- the VCO on nine or ten bands with the injected divider as its load, VCTRL stepped through nine
  levels evenly across the window (0.15 V to vdd - 0.15 V, 50 mV apart at 0.7 V, the middle one
  vdd/2), each level read over an even count of periods (the injected divider makes the VCO's
  periods alternate by about 0.4 %) half a period after its step (band 31 only where the search
  can go above band 16); the other bands from a fit of the period in the bank's bit-weighted
  capacitance, checked on bands left out of it; on bands 0 and 16 a second, free-running divider
  gives its ratio at the window's ends;
- hutil_mmd at 5 GHz: its clock-to-out delay and what its reset does;
- hutil_bias loaded by hutil_cp from every node at 0 V, at both temperatures (bias_*: settling,
  Iref's error against (vdd/2)/R, the start-up switch's current once started); the crossing ff,
  125 C, 0.735 V, rscale 0.8 (bias_*_crossing) is the ff corner's 125 C run, and is printed
  there alone (tt and ss ran the same deck again before 441abbd);
- hutil_lpf in fast gear behind hutil_cp, every filter node at the window's top, under ten 3 ns
  DN pulses (lpf_*: the zero's resistance, the fast switch, the share of C1's charge that an off
  precharge switch carries, the input's drop below C1);
- the charge pump's and PFD's seeds (cp_mismatch_*, cp_icp_r1_*, cp_cal_*, pfd_*; the pump's
  dies at every corner, about 10 CPU-minutes at tt and 15 at ff, where most dies' second
  calibration deck stalls at a code's edge and runs again from its operating point under Gear's
  method at reltol 1e-4; each drawn die's deck starts from the nominal die's operating point of
  the same deck, and the calibration deck from the pump at rest with calen raised 0.5 ns in): each seed is one die, with 25 mV sigma offsets on every transistor line, each line's draw from the seed, the
  cell and its instance name, so that a seed's draws are the same in every bench. A die of the
  pump is a drawn hutil_bias feeding a drawn hutil_cp, one die a deck (benches/cp_seeds.py): the
  calibration runs as the logic runs it (a successive approximation, MSB first, keeping a bit when
  cref - csense is not above the die's own comparator's switching point, trim code 4; each die's
  hutil_cmp, drawn for the same seed, has its switching point measured at the corner's
  temperature by bench cmp's offset deck, run here on the eight dies in one deck), its decisions read
  at the end of 12 ns dwells of a transient ladder of codes (codes 0, 31 and 63 first, then the
  search's path as a straight line through the first two predicts it, read again where a decision
  differs); then at the code found, hold and calen low, out held at vdd/2, one copy turns UP and DN
  on together from rest (its ammeter reads UP - DN) and one DN alone, both read 1.5 to 2.5 ns
  after the edge. A die with no operating point runs from 0 V with 400 ns first. A drawn hutil_pfd
  a seed sees REF and FB together for two cycles, each output loaded by the gates that it drives in
  hutil_cp;
- the VCO on the bands that serve 3.6 and 3.24 GHz at 0.735 V, -40 C and 0.665 V, 125 C, and on
  the band of 3.6 GHz at each supply at the other's temperature, at the window's ends and middle,
  each band's nine levels taking the corner's curve times the measured ratio (straight in VCTRL
  between those three levels), the other bands scaled by the mean ratio (drift_*);
- at tt, hutil_bias alone under the same draws, seeds 1 to 16 at -40 and 125 C, loaded by a nominal
  hutil_cp held, en through a kit inverter, each die judged 300 ns after en: Iref present (the
  reference resistor's top within 0.5 to 1.5 of vdd/2) and the start-up switch off (su under
  0.1 vdd, its current under 1e-3 of Iref); then, in the same run, vbp held at vdd for 100 ns by
  a bench PMOS through a kit inverter with vbn free, after which the die must give exactly one
  start-up pulse, full (su high, after the detector's last fall in it, 0.8 or more of the timer's
  period at en in the same run), and Iref back within 1 % of its value before the hold by 150 ns
  after the release (bias_slow_restart_failures; the worst return is bias_slow_restart_ns, design
  target 100 ns); and on nominal devices at both temperatures the bias clamped dead for 20 ns with
  en high (bench transistors through kit inverters), which must start again and pass as a die does
  (bias_startup_failures, bias_restart_failures: benches/bias_seeds.py).

The model then gives bandwidth and peaking at every channel, N = 8.0 to 14.4 in steps of 0.1 (the
linear loop on the band and trim code that the logic picks and the VCTRL of lock; the time
domain's response to a small reference phase modulation after a cold start at the channels of
the lowest and highest bandwidth and highest peaking, whose linear figures it replaces: Design of
the blocks, Loop model), the cold start to 3.6 GHz with the search from C1 at 0 V, 10 % hops up and
down at both ends of the range from both window ends with the stored band, and the divider's lock
through each hop. In the drift cases the model calibrates and locks at 14.4 at one supply and
temperature extreme, the oscillator's curve moves to the other's while locked (the supply as a 100
ns step, the temperature as a 4 us ramp), then it hops to 12.96; drift_lock_held 0 says that lock
was lost. The drift cases keep the pump and filter at the corner's conditions. The R3 precharge
switch and the divider's lock range (-23 % / +36 % off its free-running frequency) are stated,
not measured by this bench (the filter's development runs; bench ilfd's plan and chirps at tt,
25 C, band 16, VCTRL 0.15 V, nominal devices, on the three-line switch). The jitter estimate
follows below.

Bench `model` at tt, ss and ff (block figures on transistors, the rest from the model):

| figure | tt | ss | ff |
|---|---|---|---|
| icp_ua | 75.75..80.55 (4) | 58.23..63.97 (4) | 102.4..107.3 (4) |
| icp_fast_ua | 303..322.2 (4) | 233..256.3 (4) | 409.4..429.3 (4) |
| pfd_reset_ps | 42.42 | 58.77 | 31.51 |
| cp_offset_fc | -0.08777 | -0.07953 | -0.2553 |
| cp_mismatch_pct | -47.28..91.01 (8) | -26.55..74.15 (8) | -77.79..119.9 (8) |
| cp_mismatch_pct_worst | 91.01 | 74.15 | 119.9 |
| cp_mismatch_seed_worst | 7 | 5 | 7 |
| pfd_reset_ps_min | 39.58 | 55.11 | 29.73 |
| pfd_reset_ps_max | 44.67 | 62.22 | 33.36 |
| pfd_updn_width_ps_worst | 6.141 | 9.196 | 4.298 |
| bias_startup_failures | 0 |  |  |
| bias_restart_failures | 0 |  |  |
| cp_charge_ratio | 1.007..1.008 (2) | 1.009..1.01 (2) | 0.9959..1.015 (2) |
| hold_error_mv | 1.283..1.37 (2) | 3.744..4.339 (2) | 1.86..1.86 (2) |
| cp_settle_en_ns | 218.3 | 338.5 | 117.6 |
| cp_settle_hold_ns | 0 | 42.25 | 0 |
| cp_settle_ns | 218.3 | 338.5 | 117.6 |
| kvco_per_v | 0.5817..0.6647 (32) | 0.5939..0.711 (32) | 0.6098..0.6941 (32) |
| vco_fit_error_pct | 0.1099 | 0.1399 | 0.3031 |
| vco_check_error_pct | 0.168 | 0.2445 | 1.404 |
| divider_ratio | 0.9864..1.021 (4) | 0.9845..1.015 (4) | 0.9926..1.034 (4) |
| bias_settle_ns | 121.3..124.5 (2) | 170.6..175.4 (2) | 78.16 |
| iref_error_pct | -0.3085..-0.2293 (2) | -0.4947..-0.3216 (2) | -0.1773 |
| bias_startup_na | 7.749e-07..0.005203 (2) | 7.704e-07..0.002602 (2) | 7.458e-07 |
| bias_settle_ns_crossing | 80.06 | 80.06 | 80.06 |
| iref_error_pct_crossing | -0.1771 | -0.1771 | -0.1771 |
| bias_startup_na_crossing | 0.008065 | 0.008065 | 0.008065 |
| lpf_zero_ohm | 1699 | 2052 | 1354 |
| lpf_fast_switch_ohm | 50.47 | 74.95 | 35.32 |
| lpf_pre_switch_pct | 3.053e-05 | 0.00151 | 1.099e-06 |
| lpf_drop_max_v | 0.4061 | 0.3667 | 0.4494 |
| vco_drift_pct | 35.87 | 36.73 | 35.56 |
| mmd_delay_ps | 54.38 | 74.41 | 41.01 |
| mmd_first_edge | 10 | 10 | 10 |
| mmd_reset_loads_pins | 0 | 0 | 0 |
| bandwidth_mhz | 6.333..6.582 (3) | 4.942..6.58 (3) | 7.035..7.176 (3) |
| peaking_db | 0.8742..0.9392 (3) | 0.7056..0.8388 (3) | 1.128..1.173 (3) |
| bandwidth_linear_mhz | 6.259..6.556 (3) | 4.98..6.549 (3) | 7.071..7.128 (3) |
| peaking_linear_db | 0.8933..0.9206 (3) | 0.7116..0.8434 (3) | 1.139..1.145 (3) |
| channel_band | 5..14 (3) | 0..6 (3) | 13..31 (3) |
| channel_trim | 1..1 (3) | 1..2 (3) | 1..1 (3) |
| channel_vctrl_mv | 342..379.8 (3) | 265.9..398 (3) | 348..369.3 (3) |
| cold_start_us | 2.454 | 2.406 | 2.546 |
| sequence_errors | 0 | 0 | 0 |
| hop_settle_us | 0.368..0.684 (8) | 0.312..0.836 (8) | 0.392..0.776 (8) |
| hop_divider_unlocks | 0 | 0 | 0 |
| hop_sequence_errors | 0 | 0 | 0 |
| drift_lock_held | 0..0 (2) | 0..0 (2) | 0..0 (2) |
| drift_vctrl_min_v | 0.1294..0.1553 (2) | 0.08095..0.1569 (2) | 0.08914..0.112 (2) |
| drift_vctrl_max_v | 0.3591..0.7524 (2) | 0.3776..0.7363 (2) | 0.3693..0.7627 (2) |
| drift_hop_us | 0.676..0.888 (2) | 1.072..1.096 (2) | 0.684..0.744 (2) |
| rj_ps | 4.372 | 6.464 | 3.039 |
| rj_vco_starvers_ps | 2.916 | 4.428 | 1.893 |
| rj_share_vco_starvers_pct | 44.47 | 46.93 | 38.78 |
| rj_vco_lines_ps | 3.026 | 4.493 | 2.161 |
| rj_share_vco_lines_pct | 47.91 | 48.31 | 50.59 |
| rj_divider_ps | 0.01673 | 0.01936 | 0.007683 |
| rj_share_divider_pct | 0.001463 | 0.000897 | 0.0006392 |
| rj_pump_ps | 1.054 | 1.233 | 0.8743 |
| rj_share_pump_pct | 5.807 | 3.638 | 8.277 |
| rj_r1_ps | 0.444 | 0.5088 | 0.3554 |
| rj_share_r1_pct | 1.031 | 0.6198 | 1.368 |
| rj_r3_ps | 0.3749 | 0.4407 | 0.2952 |
| rj_share_r3_pct | 0.7352 | 0.4649 | 0.9432 |
| rj_pfd_ps | 0.01162 | 0.01795 | 0.007443 |
| rj_share_pfd_pct | 0.0007068 | 0.0007711 | 0.0005998 |
| rj_mmd_ps | 0.01013 | 0.02092 | 0.006717 |
| rj_share_mmd_pct | 0.0005368 | 0.001048 | 0.0004885 |
| qj_ps | 4.211 | 3.841 | 5.555 |
| noise_band | 5 | 0 | 13 |
| noise_vctrl_v | 0.3801 | 0.2664 | 0.35 |
| isf_fit_residual_fs | 2.305 | 1.867 | 6.098 |
| line_fit_error_pct | 0.1359 | 0.1927 | 0.1023 |
| divider_relock_ps | 5000 | 5000 | 377.7 |

The table above is the CI run of 5c78b43, before the every-channel sweep: its bandwidth and
peaking (and bandwidth_linear_mhz, channel_*) are the three channels 8.0, 11.2 and 14.4 on
four-level tuning curves. The sweep's figures follow.

#### Every channel (R32)

Bench model at tt, ss and ff on 441abbd (`signoff sim signoff/hutil.toml model`, one corner a
run; the pump nominal: the pump dies are not calibrated yet, so none is in the parameters and
none is judged). Each channel's band and trim code are those the logic holds once locked after
a cold start; VCTRL is the lock's on that band's nine-level curve, Kvco/f the curve's slope
there; bandwidth and peaking are the linear loop's, or the time domain's where marked.

| corner | bandwidth, 65 channels | least at | greatest at | peaking, greatest at | VCTRL of lock, bands |
|---|---|---|---|---|---|
| tt | 5.51 to 6.89 MHz | N 11.7, band 8, 433 mV, Kvco/f 0.563 /V (time domain; linear 5.54) | N 11.9, band 7, 308 mV, 0.694 /V (time domain) | 0.99 dB, N 11.6 (band 8, 418 mV) | 296 to 433 mV, bands 5 to 14 |
| ss | 5.03 to 7.71 MHz | N 10.1, band 4, 433 mV, 0.514 /V (time domain; linear 5.07) | N 11.9, band 2, 341 mV, 0.653 /V, trim 2 (time domain; linear 7.61) | 0.85 dB, N 10.1 | 246 to 438 mV, bands 0 to 6 |
| ff | 6.61 to 7.60 MHz | N 12.8, band 16, 396 mV, 0.642 /V | N 13.0, band 15, 318 mV, 0.731 /V (time domain; linear 7.53) | 1.20 dB, N 12.8 (band 16, 396 mV) | 318 to 410 mV, bands 13 to 31 |

bandwidth_worst_n (the channel farthest from 5.66 MHz by ratio): 11.9 at tt and ss, 13.0 at ff;
peaking_worst_n (the highest peaking of the linear sweep, where the time domain then ran) 11.7,
10.1 and 12.9. The least margin is at ss, N = 11.9 (band 2, trim code 2):
7.71 MHz against 8. On the three-channel sampling of the four-level curves the least was 4.79
MHz (tt, N = 11.7): the chord from 0.40 to 0.55 V took in the curve's bend above 0.5 V (band 8
at tt: Kvco/f 0.56 /V from 0.40 to 0.45 V, 0.49 from 0.45 to 0.50, 0.40 from 0.50 to 0.55 V),
where no channel locks. The piecewise-linear curve makes Kvco/f step at each level, so the
linear figure steps by up to 8 % between neighbouring channels (tt, N = 12.2 to 12.3); the time
domain, whose VCTRL wanders over the step with the modulator, read 2.7 % under the linear figure
at a channel 5 mV from a level (tt, N = 11.8, on a run of 1bda803).

Per channel (`python3 doc/results.py --channels` on the three run folders):

| N | tt: band, VCTRL mV, Kvco/f /V | tt: MHz, dB | ss: band, VCTRL mV, Kvco/f /V | ss: MHz, dB | ff: band, VCTRL mV, Kvco/f /V | ff: MHz, dB |
|---|---|---|---|---|---|---|
| 8.0 | 14, 341, 0.653 | 6.47, 0.90 | 6, 332, 0.642 | 6.41, 0.72 | 31, 365, 0.710 | 7.32, 1.12 |
| 8.1 | 14, 360, 0.645 | 6.39, 0.91 | 6, 351, 0.650 | 6.51, 0.71 | 31, 384, 0.654 | 6.73, 1.19 |
| 8.2 | 14, 379, 0.638 | 6.31, 0.92 | 6, 370, 0.642 | 6.43, 0.72 | 30, 373, 0.658 | 6.78, 1.18 |
| 8.3 | 13, 322, 0.666 | 6.60, 0.89 | 6, 390, 0.596 | 5.94, 0.75 | 29, 354, 0.713 | 7.35, 1.12 |
| 8.4 | 13, 340, 0.658 | 6.52, 0.90 | 6, 410, 0.589 | 5.88, 0.76 | 29, 371, 0.659 | 6.78, 1.18 |
| 8.5 | 13, 358, 0.647 | 6.41, 0.91 | 5, 285, 0.642 | 6.38, 0.72 | 28, 359, 0.710 | 7.32, 1.12 |
| 8.6 | 13, 376, 0.639 | 6.33, 0.91 | 5, 303, 0.648 | 6.46, 0.72 | 28, 376, 0.657 | 6.77, 1.18 |
| 8.7 | 12, 329, 0.666 | 6.60, 0.89 | 5, 321, 0.640 | 6.39, 0.72 | 28, 394, 0.650 | 6.69, 1.19 |
| 8.8 | 12, 346, 0.658 | 6.53, 0.90 | 5, 338, 0.657 | 6.59, 0.71 | 27, 360, 0.708 | 7.30, 1.12 |
| 8.9 | 12, 363, 0.645 | 6.39, 0.91 | 5, 356, 0.650 | 6.52, 0.71 | 27, 376, 0.657 | 6.76, 1.18 |
| 9.0 | 12, 381, 0.638 | 6.32, 0.91 | 5, 373, 0.643 | 6.45, 0.72 | 26, 360, 0.707 | 7.29, 1.12 |
| 9.1 | 12, 398, 0.631 | 6.25, 0.92 | 5, 391, 0.592 | 5.91, 0.76 | 26, 376, 0.657 | 6.76, 1.18 |
| 9.2 | 11, 313, 0.676 | 6.71, 0.88 | 4, 282, 0.638 | 6.34, 0.73 | 25, 351, 0.711 | 7.33, 1.12 |
| 9.3 | 11, 329, 0.669 | 6.64, 0.89 | 4, 298, 0.648 | 6.46, 0.72 | 25, 366, 0.703 | 7.25, 1.13 |
| 9.4 | 11, 345, 0.662 | 6.57, 0.89 | 4, 315, 0.641 | 6.40, 0.72 | 25, 382, 0.655 | 6.74, 1.18 |
| 9.5 | 11, 361, 0.646 | 6.40, 0.91 | 4, 332, 0.634 | 6.33, 0.73 | 24, 363, 0.705 | 7.26, 1.12 |
| 9.6 | 11, 377, 0.640 | 6.34, 0.91 | 4, 348, 0.653 | 6.54, 0.71 | 24, 378, 0.656 | 6.76, 1.18 |
| 9.7 | 10, 319, 0.675 | 6.69, 0.88 | 4, 364, 0.646 | 6.48, 0.72 | 24, 394, 0.650 | 6.69, 1.19 |
| 9.8 | 10, 335, 0.668 | 6.62, 0.89 | 4, 380, 0.578 | 5.74, 0.77 | 24, 410, 0.643 | 6.63, 1.20 |
| 9.9 | 10, 350, 0.651 | 6.44, 0.90 | 4, 397, 0.572 | 5.69, 0.78 | 23, 356, 0.708 | 7.29, 1.12 |
| 10.0 | 10, 366, 0.644 | 6.38, 0.91 | 4, 415, 0.566 | 5.63, 0.78 | 23, 370, 0.660 | 6.79, 1.18 |
| 10.1 | 10, 381, 0.638 | 6.32, 0.92 | 4, 433, 0.514 | 5.03, 0.85 (time domain) | 23, 385, 0.654 | 6.73, 1.19 |
| 10.2 | 9, 301, 0.684 | 6.78, 0.87 | 3, 250, 0.659 | 6.53, 0.71 | 22, 362, 0.705 | 7.26, 1.12 |
| 10.3 | 9, 316, 0.677 | 6.72, 0.88 | 3, 265, 0.652 | 6.47, 0.72 | 22, 376, 0.657 | 6.77, 1.18 |
| 10.4 | 9, 330, 0.671 | 6.65, 0.88 | 3, 280, 0.646 | 6.42, 0.72 | 22, 391, 0.651 | 6.71, 1.19 |
| 10.5 | 9, 344, 0.664 | 6.59, 0.89 | 3, 295, 0.627 | 6.22, 0.73 | 21, 356, 0.708 | 7.29, 1.12 |
| 10.6 | 9, 359, 0.646 | 6.40, 0.91 | 3, 310, 0.621 | 6.17, 0.74 | 21, 369, 0.660 | 6.80, 1.18 |
| 10.7 | 9, 373, 0.640 | 6.34, 0.91 | 3, 326, 0.615 | 6.12, 0.74 | 21, 384, 0.654 | 6.73, 1.19 |
| 10.8 | 9, 388, 0.634 | 6.28, 0.92 | 3, 340, 0.645 | 6.45, 0.72 | 20, 357, 0.707 | 7.29, 1.12 |
| 10.9 | 8, 319, 0.670 | 6.65, 0.89 | 3, 355, 0.639 | 6.40, 0.72 | 20, 370, 0.660 | 6.79, 1.18 |
| 11.0 | 8, 333, 0.664 | 6.59, 0.89 | 3, 369, 0.633 | 6.34, 0.73 | 20, 384, 0.654 | 6.73, 1.19 |
| 11.1 | 8, 346, 0.658 | 6.53, 0.90 | 3, 384, 0.600 | 5.98, 0.75 | 20, 398, 0.648 | 6.67, 1.19 |
| 11.2 | 8, 360, 0.639 | 6.32, 0.91 | 3, 399, 0.595 | 5.93, 0.76 | 19, 345, 0.714 | 7.35, 1.11 |
| 11.3 | 8, 374, 0.633 | 6.27, 0.92 | 3, 414, 0.589 | 5.88, 0.76 | 19, 357, 0.707 | 7.29, 1.12 |
| 11.4 | 8, 388, 0.628 | 6.21, 0.93 | 2, 272, 0.625 | 7.20, 0.67 | 19, 370, 0.660 | 6.79, 1.18 |
| 11.5 | 8, 402, 0.573 | 5.63, 0.99 | 2, 286, 0.620 | 7.15, 0.68 | 19, 383, 0.654 | 6.73, 1.19 |
| 11.6 | 8, 418, 0.568 | 5.59, 0.99 | 2, 300, 0.618 | 7.15, 0.68 | 19, 397, 0.648 | 6.68, 1.19 |
| 11.7 | 8, 433, 0.563 | 5.51, 0.97 (time domain) | 2, 313, 0.613 | 7.10, 0.68 | 18, 365, 0.704 | 7.25, 1.13 |
| 11.8 | 7, 296, 0.640 | 6.30, 0.92 | 2, 327, 0.608 | 7.04, 0.68 | 18, 378, 0.656 | 6.76, 1.18 |
| 11.9 | 7, 308, 0.694 | 6.89, 0.87 (time domain) | 2, 341, 0.653 | 7.71, 0.66 (time domain) | 18, 391, 0.651 | 6.70, 1.19 |
| 12.0 | 7, 320, 0.688 | 6.84, 0.87 | 2, 354, 0.647 | 7.56, 0.65 | 17, 347, 0.713 | 7.35, 1.12 |
| 12.1 | 7, 333, 0.683 | 6.78, 0.87 | 2, 366, 0.642 | 7.50, 0.66 | 17, 359, 0.707 | 7.29, 1.12 |
| 12.2 | 7, 345, 0.677 | 6.73, 0.88 | 2, 379, 0.566 | 6.56, 0.71 | 17, 370, 0.659 | 6.78, 1.18 |
| 12.3 | 7, 357, 0.634 | 6.26, 0.92 | 2, 394, 0.562 | 6.51, 0.71 | 17, 383, 0.654 | 6.73, 1.19 |
| 12.4 | 7, 370, 0.629 | 6.21, 0.92 | 2, 408, 0.557 | 6.46, 0.72 | 16, 349, 0.716 | 7.38, 1.11 |
| 12.5 | 7, 383, 0.624 | 6.16, 0.93 | 2, 423, 0.553 | 6.41, 0.72 | 16, 360, 0.710 | 7.32, 1.12 |
| 12.6 | 7, 396, 0.619 | 6.12, 0.93 | 2, 438, 0.508 | 5.85, 0.76 | 16, 371, 0.652 | 6.71, 1.19 |
| 12.7 | 6, 313, 0.673 | 6.67, 0.88 | 1, 246, 0.626 | 7.17, 0.67 | 16, 384, 0.647 | 6.66, 1.20 |
| 12.8 | 6, 324, 0.668 | 6.62, 0.89 | 1, 258, 0.621 | 7.13, 0.68 | 16, 396, 0.642 | 6.61, 1.20 |
| 12.9 | 6, 336, 0.663 | 6.57, 0.89 | 1, 271, 0.616 | 7.09, 0.68 | 16, 408, 0.637 | 6.66, 1.20 (time domain) |
| 13.0 | 6, 348, 0.658 | 6.52, 0.90 | 1, 283, 0.611 | 7.04, 0.68 | 15, 318, 0.731 | 7.60, 1.11 (time domain) |
| 13.1 | 6, 360, 0.639 | 6.32, 0.91 | 1, 296, 0.614 | 7.09, 0.68 | 15, 329, 0.726 | 7.48, 1.10 |
| 13.2 | 6, 372, 0.634 | 6.27, 0.92 | 1, 308, 0.609 | 7.04, 0.68 | 15, 339, 0.720 | 7.42, 1.11 |
| 13.3 | 6, 384, 0.629 | 6.23, 0.92 | 1, 321, 0.605 | 7.00, 0.68 | 15, 350, 0.715 | 7.37, 1.11 |
| 13.4 | 6, 396, 0.625 | 6.18, 0.93 | 1, 333, 0.621 | 7.21, 0.67 | 15, 361, 0.709 | 7.31, 1.12 |
| 13.5 | 6, 408, 0.579 | 5.70, 0.98 | 1, 345, 0.616 | 7.16, 0.67 | 15, 371, 0.665 | 6.85, 1.17 |
| 13.6 | 6, 421, 0.575 | 5.66, 0.98 | 1, 357, 0.612 | 7.12, 0.68 | 15, 382, 0.660 | 6.80, 1.18 |
| 13.7 | 5, 306, 0.672 | 6.65, 0.88 | 1, 369, 0.607 | 7.07, 0.68 | 15, 394, 0.655 | 6.75, 1.18 |
| 13.8 | 5, 317, 0.667 | 6.60, 0.89 | 1, 381, 0.584 | 6.79, 0.70 | 14, 354, 0.711 | 7.32, 1.12 |
| 13.9 | 5, 328, 0.662 | 6.56, 0.89 | 1, 394, 0.580 | 6.74, 0.70 | 14, 365, 0.706 | 7.27, 1.12 |
| 14.0 | 5, 338, 0.657 | 6.51, 0.90 | 1, 406, 0.576 | 6.70, 0.70 | 14, 375, 0.655 | 6.74, 1.18 |
| 14.1 | 5, 349, 0.653 | 6.46, 0.90 | 1, 419, 0.572 | 6.65, 0.70 | 14, 386, 0.650 | 6.70, 1.19 |
| 14.2 | 5, 360, 0.634 | 6.27, 0.92 | 1, 432, 0.472 | 5.39, 0.80 | 14, 397, 0.646 | 6.65, 1.20 |
| 14.3 | 5, 371, 0.629 | 6.22, 0.92 | 0, 257, 0.596 | 6.82, 0.69 | 13, 341, 0.718 | 7.39, 1.11 |
| 14.4 | 5, 383, 0.625 | 6.18, 0.93 | 0, 268, 0.591 | 6.78, 0.70 | 13, 351, 0.713 | 7.34, 1.12 |


Rows bandwidth, peaking, cold_start, hop and hop_divider are met at tt, ss and ff. Run again with
the divider's lock range narrowed to -20 % / +10 % on the same parameter files, the model still
counts no divider unlock in any hop at tt, ss or ff. At ss the binary bank's mid-window steps
leave the stored band's VCTRL far from its settled value on some hops, which sets the hop row's
margin there.

### Random jitter (bench model's estimate)

An estimate from simulated sensitivities and device noise, not a measurement: ngspice's devices
are silent in a transient, so no transient noise run stands in. The ASAP7 cards set no noise
parameters, so BSIM-CMG's default flicker coefficients act. At each corner bench model finds the
band and VCTRL that give 7.2 GHz and takes:

- the VCO's impulse sensitivity from 20 small charge kicks across one stage's starvers (10
  across the divider's, locked with injection on), each kick's phase shift read from the edges
  after it, and the sensitivity to its gate lines vbp and vbn from slow current pulses; the
  three sets are three transients of the VCO loaded by the injected divider and the output
  buffer, each warmed up alike;
- device noise from .noise: the starver groups at their bias in the cycle, the gate lines at the
  oscillator's operating point (the V-to-I chain, and hutil_bias where it reaches the VCO, R27),
  the charge pump on hutil_bias in its four states (both on, UP, DN, off) weighted by their
  shares of a REF cycle in lock, R1 and R3 as 4kTR, and the last stages of the PFD and MMD as
  voltage noise over their edges' slew;
- the loop's transfer functions at the corner (Icp at the band's trim code, Kvco, R1, C1, C2, R3,
  C3, N = 14.4), integrated from 10 kHz to 100 MHz at 3.6 GHz.

Not counted: the rings' inverter devices (in series with the starvers), the buffers, the inner
gates of the PFD and MMD, and the reference (outside the IP). The modulator's quantisation
jitter (qj_ps) comes from a noiseless run of the loop model and is deterministic; it is printed
apart and is not random jitter.

Clean-clone CI run of 5c78b43, bench model (ps rms, 10 kHz to 100 MHz at 3.6 GHz; each source
alone):

| source | tt | ss | ff |
|---|---|---|---|
| band, VCTRL | 5, 0.380 V | 0, 0.267 V | 13, 0.350 V |
| VCO starvers | 2.92 | 4.43 | 1.89 |
| VCO gate lines (V-to-I, bias) | 3.03 | 4.49 | 2.16 |
| charge pump | 1.05 | 1.23 | 0.87 |
| R1 / R3 | 0.44 / 0.37 | 0.51 / 0.44 | 0.36 / 0.30 |
| divider | 0.017 | 0.019 | 0.008 |
| PFD / MMD edges | 0.012 / 0.010 | 0.018 / 0.021 | 0.007 / 0.007 |
| **rj_ps, all sources** (row jitter <= 12, stretch <= 10) | **4.37** | **6.46** | **3.04** |
| qj_ps, modulator (deterministic, apart) | 4.21 | 3.84 | 5.56 |

The VCO alone is above the plan's 2.5 ps share at every corner (its gate lines as much as its
starvers); the rows are met with margin.

### Logic (benches logic and reset)

Bench logic runs hutil_ctrl, Verilated, around the loop model on the typical corner's parameters
(bench model's at tt on b9c32a6, with the pump's law (16 + c)/(16 + 12) about the nominal die's
code 12): cold start at both ends of the range, a hop, loss and return of lock (from a step of the
reference frequency), bad register input and calibration are among its cases. The pump's code acts
in all of them: it starts at 12 after reset, and on the nominal die the calibration lands on 12 at
both cold starts. Case pump_code_dies runs dies whose pump gives 0.70 and 1.45 times nominal, which
land on codes 24 and 3 (1.000 and 0.984 of nominal) and lock at N = 11.0; case
pump_code_out_of_reach runs the dies whose current is 0.89 of nominal at code 63 and 1.08 at code
0 (0.315 and 1.89 times nominal under that law), which end on 63 and 0 with PUMP_FAIL, CAL_FAIL and
the FAIL flag set, and lock on the end code. The calibration cases scale every band's tuning curve so that band 31 reads 4.10 GHz at
mid-window at N = 8.0, which must not fail, or band 0 5.1 % below 7.2 GHz at N = 14.4, inside its
reach, which must lock, or 9 % below, beyond it, which must fail. Bench reset runs the logic's RTL
in Icarus with REF running and FB stopped and icmp at 0: rst_n is low for 20 REF cycles, a START
follows 100 cycles later and the search runs to FAIL, the pump's code to 63; the figure counts the
output bits that are x or z on any REF cycle from 1 ns after rst_n falls.

| figure | tt |
|---|---|
| logic.cases | 11 |
| logic.failures | 0 |
| reset.unknown_outputs | 0 |

Figures of `signoff sim signoff/hutil.toml logic` and `... reset` on the revision that added the
pump's calibration (its cases and the reset test's 46 output bits included).

### Logic's flow (bench flow)

flow/flow.py takes hutil_ctrl through the kit's stock OpenROAD flow (ORFS, platform asap7, RVT
cells, flow/config.mk): synthesis by yosys with the slang front end at the slow Liberty, a core
at 35 % utilisation, placement, clock-tree synthesis and routing on M2 to M7, with timing
repaired once after global routing at the slow and fast Liberty together, 25 ps of hold margin
and 50 ps of setup margin. It then times the routed block on OpenRCX's parasitics at the slow
and at the fast Liberty alone, clocks propagated, with a 5 % derate early and late on every cell
and net (flow/sta.tcl), and reads the detailed router's violation count. The router runs on 8
threads whatever the machine, since its result depends on its thread count.

The constraints (flow/hutil_ctrl.sdc) are those of the pins' neighbours:

| clock or pins | constraint | why |
|---|---|---|
| ref_clk | 4.0 ns | the reference |
| fb_clk | 1.6 ns | FB at its fastest: 5.0 GHz / 8 in the search |
| REF and FB | asynchronous; each way a bound of one period of the launching clock, no hold | the Gray count crosses FB to REF one bit a sample; the channel, loop mode and mmd_rst_n change only while mmd_rst_n holds FB low |
| reg_addr, reg_wdata, reg_we | input delay 0 to 1.0 ns from REF | the host launches at REF's edge at the pin, with no delay guaranteed |
| reg_rdata and the analog controls (icp_cal, cal_en and the comparator's clock cal_clk among them) | output delay 0 to 1.0 ns from REF | settled within a quarter of REF |
| m[4:0] | settled 833 ps after FB's edge, no hold asked | the MMD samples m three input periods after its reload: 833 ps at 3.6 GHz, the fastest input while the modulator moves m |
| pfd_up, pfd_dn, icmp, rst_n | 1.0 ns bound, no hold | asynchronous, each taken by a synchroniser |

Figures of bench flow in the clean-clone CI run of 0b3f5b2, the same to the last digit in those
of 71fc456 and 5c78b43 and in `make flow` run alone on 0b3f5b2's logic (10 minutes of wall time
and 40 CPU-minutes on 8 cores, 25 of them detailed routing):

| figure | value |
|---|---|
| cells after synthesis | about 9100 |
| core | 3326 um^2, about 58 x 58 um |
| setup slack, slow / fast Liberty, 5 % derate | 0.0877 / 0.5082 ns |
| hold slack, slow / fast Liberty, 5 % derate | 0.0587 / 0.0186 ns |
| detailed-routing violations | 0 |
| power at the typical Liberty in lock (REF and FB at 250 MHz, OpenSTA's default activity of 0.1) | 1.14 mW |

The worst setup path is m[4] through the modulator's adders at the slow Liberty; the worst hold
paths are the register bus's inputs, whose capture flops sit behind a clock tree of about 135 ps
at the fast Liberty. Without its hold margin the flow leaves -2.5 ps of hold slack at the fast
Liberty with the derate (the planted fault flow_no_hold_margin, caught in the same CI run). The
power estimate is above the plan's 1 mW for the logic; the band table's 16 entries hold most of its
registers.

On the revision that added the pump's calibration (hutil_cpcal and its register fields), bench
flow ran once (`make flow`, on a machine shared with other runs; 1268 s in the flow's stage log):

| figure | with the pump's calibration |
|---|---|
| cells in the flow's synthesis statistics | 8765 |
| core | 3314 um^2 |
| setup slack, slow / fast Liberty, 5 % derate | 0.0906 / 0.5203 ns |
| hold slack, slow / fast Liberty, 5 % derate | 0.0556 / 0.0191 ns |
| detailed-routing violations | 0 |
| power at the typical Liberty in lock (as above) | 1.06 mW |

Its worst setup path ends at the modulator's y register at the slow Liberty; its worst hold path
at the fast Liberty ends at the FB count's REF-side register (19.1 ps), the IRQ flags' register
2.2 ps behind. The calibration's flops keep 40 ps or more of hold slack on their reset's release
at the fast Liberty, and the path from icmp to its first synchroniser flop 1.10 ns of setup slack
at the slow. The planted fault flow_no_hold_margin was not run on this logic.

### Development decks

Three decks serve design work and are not sign-off benches. benches/cp_dev.sp runs hutil_cp on
hutil_bias at tt: UP and DN currents at code 4 across the window, the charge that a 30 ps pulse
of UP and DN together leaves each 4 ns cycle, and the hold's settling of 82.5 pF from 0 V to
vmid. benches/pfd_dev.py runs hutil_pfd for its dead zone (FB-to-REF offsets of -100 to +100 ps),
its reset pulse, frequency detection (FB at 450 and 190 MHz) and its reset release, and hutil_lpf
for its switches' on-resistance, off-state leakage and impedance against the ideal R-C network.
benches/loop_behavioural.sp closed the loop on behavioural blocks before any transistor block
existed: the filter's R-C network, an 80 uA pump steered by a tri-state PFD of XSPICE flip-flops
with a 30 ps reset delay, and a phase-integrator oscillator (Kvco/f 0.4 /V around 7.2 GHz)
divided ideally by 28.8, to check the loop's dynamics and the loop bench's measurements.

## Margins

### Doubled wire loads (`make wire2`)

Each row's worst figure at a corner with every local and block-to-block net at its estimated
load (cwire = 0.15 fF, the corners' setting) and at twice that (0.3 fF, `signoff sim ... --at
cwire=3e-16`); the margin is the distance to the row's nearer bound at 0.3 fF, in the row's unit.
Generated by doc/margins.py: 0.15 fF from the clean-clone CI run of 331ddcf, 0.3 fF from `make
wire2` on 331ddcf (bench model at ff made again on the revision after it, whose model bench
reruns a deck that ngspice stops: its MMD deck stopped at 5 ns under the first run). The logic's
benches simulate no circuit, so they have no 0.3 fF run ("missing").

One row fails at 0.3 fF: hop at ss, 1.05 to 1.13 us on four of the hops (row 1 us). The doubled
loads slow the VCO so that 3.6 GHz falls in band 0, the slowest band, near its window's top
(out_high at ss keeps 0.084 GHz, 2 %), where the V-to-I saturates and Kvco falls; the channel's
neighbours are reached from there slowly. Not mended: the VCO needs a faster top band at ss,
125 C, or a window that reaches further. Bandwidth moves by up to 2.5 MHz because the channel's
band and trim code change with the VCO's curves; it stays within 4 to 8 MHz.

<!-- margins.py wire2: begin -->
| row | limit | unit | corner | 0.15 fF | 0.3 fF | margin at 0.3 fF | moved |
|---|---|---|---|---|---|---|---|
| out_low | <= 2 | GHz | tt | 1.032 | 1.028 | +0.9719 | -0.00359 |
| out_low | <= 2 | GHz | ss | 0.6388 | 0.6373 | +1.363 | -0.00148 |
| out_low | <= 2 | GHz | ff | 1.671 | 1.665 | +0.3348 | -0.0057 |
| out_high | >= 3.6 | GHz | tt | 5.473 | 4.965 | +1.365 | -0.508 |
| out_high | >= 3.6 | GHz | ss | 4.096 | 3.684 | +0.08445 | -0.412 |
| out_high | >= 3.6 | GHz | ff | 7.148 | 6.524 | +2.924 | -0.623 |
| band_overlap | >= 20 | % | tt | 49.87 | 48.86 | +28.86 | -1.01 |
| band_overlap | >= 20 | % | ss | 30.39 | 38.12 | +18.12 | +7.73 |
| band_overlap | >= 20 | % | ff | 66.38 | 61.89 | +41.89 | -4.49 |
| divider_margin | >= 5 | % | tt | 9.21 | 8.763 | +3.763 | -0.447 |
| divider_margin | >= 5 | % | ss | 6.746 | 6.961 | +1.961 | +0.215 |
| divider_margin | >= 5 | % | ff | 8.642 | 7.928 | +2.928 | -0.713 |
| divider_relock | <= 0 |  | tt | 0 | 0 | +0 | +0 |
| divider_relock | <= 0 |  | ss | 0 | 0 | +0 | +0 |
| divider_relock | <= 0 |  | ff | 0 | 0 | +0 | +0 |
| mmd_count | <= 0 |  | tt | 0 | 0 | +0 | +0 |
| mmd_count | <= 0 |  | ss | 0 | 0 | +0 | +0 |
| mmd_count | <= 0 |  | ff | 0 | 0 | +0 | +0 |
| bandwidth | 4 to 8 | MHz | tt | 6.604 | 4.751 | +0.7506 | -1.85 |
| bandwidth | 4 to 8 | MHz | ss | 4.952 | 7.483 | +0.5174 | +2.53 |
| bandwidth | 4 to 8 | MHz | ff | 7.203 | 7.115 | +0.8851 | -0.0878 |
| peaking | <= 2 | dB | tt | 0.9355 | 1.094 | +0.9063 | +0.158 |
| peaking | <= 2 | dB | ss | 0.8377 | 0.8388 | +1.161 | +0.00116 |
| peaking | <= 2 | dB | ff | 1.171 | 1.179 | +0.821 | +0.00789 |
| cold_start | <= 3 | us | tt | 2.454 | 2.454 | +0.546 | +0 |
| cold_start | <= 3 | us | ss | 2.406 | 2.858 | +0.142 | +0.452 |
| cold_start | <= 3 | us | ff | 2.546 | 2.546 | +0.454 | +0 |
| hop | <= 1 | us | tt | 0.684 | 0.684 | +0.316 | +0 |
| hop | <= 1 | us | ss | 0.764 | 1.128 | -0.128 (fails) | +0.364 |
| hop | <= 1 | us | ff | 0.776 | 0.776 | +0.224 | +0 |
| hop_divider | <= 0 |  | tt | 0 | 0 | +0 | +0 |
| hop_divider | <= 0 |  | ss | 0 | 0 | +0 | +0 |
| hop_divider | <= 0 |  | ff | 0 | 0 | +0 | +0 |
| jitter | <= 12 | ps | tt | 4.377 | 4.436 | +7.564 | +0.0588 |
| jitter | <= 12 | ps | ss | 6.486 | 5.696 | +6.304 | -0.79 |
| jitter | <= 12 | ps | ff | 3.043 | 2.957 | +9.043 | -0.0858 |
| jitter_stretch (stretch) | <= 10 | ps | tt | 4.377 | 4.436 | +5.564 | +0.0588 |
| jitter_stretch (stretch) | <= 10 | ps | ss | 6.486 | 5.696 | +4.304 | -0.79 |
| jitter_stretch (stretch) | <= 10 | ps | ff | 3.043 | 2.957 | +7.043 | -0.0858 |
| lock_typical | >= 1 |  | tt | 1 | 1 | +0 | +0 |
| lock | >= 1 |  | tt | 1 | 1 | +0 | +0 |
| lock | >= 1 |  | ss | 1 | 1 | +0 | +0 |
| lock | >= 1 |  | ff | 1 | 1 | +0 | +0 |
| ref_spur | <= -35 | dBc | tt | -52.15 | -55.65 | +20.65 | -3.51 |
| ref_spur | <= -35 | dBc | ss | -45.68 | -66.42 | +31.42 | -20.7 |
| ref_spur | <= -35 | dBc | ff | -54.59 | -62.03 | +27.03 | -7.44 |
| power | <= 45 | mW | tt | 0.736 | 0.7635 | +44.24 | +0.0276 |
| model_agreement | <= 20 | % | tt | 3.399 | 3.255 | +16.74 | -0.144 |
| model_agreement | <= 20 | % | ss | 17.51 | 3.846 | +16.15 | -13.7 |
| model_agreement | <= 20 | % | ff | 2.995 | 3.719 | +16.28 | +0.724 |
| logic_bench | <= 0 |  | tt | 0 | missing |  |  |
| logic_cases | >= 6 |  | tt | 9 | missing |  |  |
| reset_test | <= 0 |  | tt | 0 | missing |  |  |
<!-- margins.py wire2: end -->

### Crossings of the specification's ranges (`make crossings`)

The shortest bench of each block (vco, ilfd, mmd, model) once at each crossing that the
specification's ranges allow beyond its three corners: `make crossings` on 331ddcf, with the
bench mmd run at ff_hot_low made again on the next revision (the first stopped on the runs'
singular-matrix check, Design failures, section hutil_mmd). Each row's worst figure at the crossing
and its margin to the row's bound. Generated by doc/margins.py. One row is missed: bandwidth at
ff devices with R and C x1.2, 7.84 to 8.27 MHz against 8 (the filter's time constants are 2.25
times those of the ff corner, whose R and C are x0.8). The hop at ss_cold keeps 32 ns.

<!-- margins.py crossings: begin -->
| row | limit | unit | crossing | figure | margin |
|---|---|---|---|---|---|
| out_low | <= 2 | GHz | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 0.6388 | +1.361 |
| out_high | >= 3.6 | GHz | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 4.902 | +1.302 |
| band_overlap | >= 20 | % | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 38.45 | +18.45 |
| divider_margin | >= 5 | % | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 8.333 | +3.333 |
| divider_relock | <= 0 |  | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 0 | +0 |
| mmd_count | <= 0 |  | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 0 | +0 |
| bandwidth | 4 to 8 | MHz | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 6.525 | +1.475 |
| peaking | <= 2 | dB | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 0.7868 | +1.213 |
| cold_start | <= 3 | us | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 2.55 | +0.45 |
| hop | <= 1 | us | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 0.968 | +0.032 |
| hop_divider | <= 0 |  | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 0 | +0 |
| jitter | <= 12 | ps | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 5.108 | +6.892 |
| jitter_stretch (stretch) | <= 10 | ps | ss_cold: ss devices, -40 C, 0.665 V, R and C x1.2 | 5.108 | +4.892 |
| out_low | <= 2 | GHz | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 1.276 | +0.7243 |
| out_high | >= 3.6 | GHz | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 6.338 | +2.738 |
| band_overlap | >= 20 | % | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 62.38 | +42.38 |
| divider_margin | >= 5 | % | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 9.457 | +4.457 |
| divider_relock | <= 0 |  | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 0 | +0 |
| mmd_count | <= 0 |  | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 0 | +0 |
| bandwidth | 4 to 8 | MHz | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 6.403 | +1.597 |
| peaking | <= 2 | dB | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 1.26 | +0.7402 |
| cold_start | <= 3 | us | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 2.474 | +0.526 |
| hop | <= 1 | us | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 0.776 | +0.224 |
| hop_divider | <= 0 |  | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 0 | +0 |
| jitter | <= 12 | ps | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 4.647 | +7.353 |
| jitter_stretch (stretch) | <= 10 | ps | ff_hot_low: ff devices, 125 C, 0.665 V, R and C x0.8 | 4.647 | +5.353 |
| out_low | <= 2 | GHz | ss_rc_low: ss devices and supply, R and C x0.8 | 0.9176 | +1.082 |
| out_high | >= 3.6 | GHz | ss_rc_low: ss devices and supply, R and C x0.8 | 4.302 | +0.7023 |
| band_overlap | >= 20 | % | ss_rc_low: ss devices and supply, R and C x0.8 | 50.75 | +30.75 |
| bandwidth | 4 to 8 | MHz | ss_rc_low: ss devices and supply, R and C x0.8 | 6.52 | +1.48 |
| peaking | <= 2 | dB | ss_rc_low: ss devices and supply, R and C x0.8 | 1.38 | +0.62 |
| cold_start | <= 3 | us | ss_rc_low: ss devices and supply, R and C x0.8 | 2.474 | +0.526 |
| hop | <= 1 | us | ss_rc_low: ss devices and supply, R and C x0.8 | 0.708 | +0.292 |
| hop_divider | <= 0 |  | ss_rc_low: ss devices and supply, R and C x0.8 | 0 | +0 |
| jitter | <= 12 | ps | ss_rc_low: ss devices and supply, R and C x0.8 | 5.594 | +6.406 |
| jitter_stretch (stretch) | <= 10 | ps | ss_rc_low: ss devices and supply, R and C x0.8 | 5.594 | +4.406 |
| out_low | <= 2 | GHz | ff_rc_high: ff devices and supply, R and C x1.2 | 1.173 | +0.8268 |
| out_high | >= 3.6 | GHz | ff_rc_high: ff devices and supply, R and C x1.2 | 6.839 | +3.239 |
| band_overlap | >= 20 | % | ff_rc_high: ff devices and supply, R and C x1.2 | 62.46 | +42.46 |
| bandwidth | 4 to 8 | MHz | ff_rc_high: ff devices and supply, R and C x1.2 | 8.273 | -0.273 (fails) |
| peaking | <= 2 | dB | ff_rc_high: ff devices and supply, R and C x1.2 | 0.6879 | +1.312 |
| cold_start | <= 3 | us | ff_rc_high: ff devices and supply, R and C x1.2 | 2.406 | +0.594 |
| hop | <= 1 | us | ff_rc_high: ff devices and supply, R and C x1.2 | 0.684 | +0.316 |
| hop_divider | <= 0 |  | ff_rc_high: ff devices and supply, R and C x1.2 | 0 | +0 |
| jitter | <= 12 | ps | ff_rc_high: ff devices and supply, R and C x1.2 | 3.594 | +8.406 |
| jitter_stretch (stretch) | <= 10 | ps | ff_rc_high: ff devices and supply, R and C x1.2 | 3.594 | +6.406 |
<!-- margins.py crossings: end -->

## Power by block

Each analog block's supply power in lock at 3.6 GHz at tt, ss and ff: bench loop, run tr (every
block on transistors, mean over the last seven REF cycles), read from a 0 V source on each block's
supply pin in hutil_top, in the clean-clone CI run of 5c78b43. The blocks add up to the IP's
supply, power_mw of the same run, at each corner. Against the clean-clone CI run of 0b3f5b2 (the
8-fin injection switch and the comparator-ended bias), the divider draws 3 to 4 % less and the
IP 1 % less. The lock transient (Plots) is plotted from a run on the former divider.

| block | tt (mW) | ss (mW) | ff (mW) | share at tt, ss, ff |
|---|---|---|---|---|
| VCO | 0.3026 | 0.1906 | 0.4908 | 42, 35, 47 % |
| output buffer, into the clock-tree load | 0.2098 | 0.1694 | 0.2404 | 29, 31, 23 % |
| charge pump | 0.1049 | 0.0939 | 0.1435 | 14, 17, 14 % |
| tracking divider | 0.06551 | 0.0449 | 0.1026 | 9, 8, 10 % |
| bias | 0.02233 | 0.01687 | 0.03099 | 3, 3, 3 % |
| MMD | 0.02266 | 0.02005 | 0.02689 | 3, 4, 3 % |
| PFD | 0.00243 | 0.002384 | 0.002922 | 0.3, 0.4, 0.3 % |
| filter (switch leakage) | 4.336e-07 | 3.181e-06 | under 1 nW | under 0.001 % |
| the IP (power_mw of the same run) | 0.7287 | 0.5392 | 1.038 | 100 % |
| logic, hutil_ctrl (bench flow: routed, typical Liberty, default activity) | 1.14 | | | beside the IP |

At ff the filter's meter printed -3.778e-07 mW (power_lpf_mw), a leakage under 1 nW whichever
way it flows.

## What changed from the LC form, and why

The tracking injection-locked divider comes from an LC WLAN synthesiser (Rategh, Samavati and
Lee, IEEE JSSC, May 2000, sections III and IV-B). ASAP7 has no inductors, so:

- **Tank to ring.** The LC divider's lock range grows with the tank's inductance and falls with
  its Q; a ring has a Q near 1, so its lock range is wide and set by the injection strength
  against the stage current, and the ring's own noise is suppressed only inside that range.
- **Varactor tracking to a replica.** In the LC form one control voltage tunes both tanks'
  varactors. Here the divider is a copy of the VCO's own stage and capacitor bank on the same
  VCTRL and band bits with its delay-setting devices at half width, so that it free-runs at half
  the VCO's frequency on every band, and its lock range moves with the oscillator.
- **Tail injection to a switch across two ring nodes.** The LC divider injects at the tail node of
  a differential pair, which moves at twice the output frequency. A three-stage ring's shared node
  moves at three times its frequency, so injection there gives no divide-by-two; HUTIL injects by
  an NMOS switch across two ring nodes, with dummy switches on the other pairs.

## Plots

doc/plots.py makes the plots from the run folders that signoff leaves (`make plots`). The tuning
curves and the phase noise were made on 09cba1a, whose cells are this revision's; the phase-noise
estimate then took its impulse sensitivities from one transient, and splitting it into three
moved rj_ps by 0.02 % at tt and the divider's share by 7.5 %. The lock transient was made from
bench loop's run at tt on this revision (Power by block).

### Tuning curves

Every band's OUT2 = f_vco / 2 against VCTRL at tt, -40 and 125 C (bench vco, transistors).

![Tuning curves](img/tuning_tt.png)

### Lock transient

The FB-to-REF phase error, less the modulator's steps, and VCTRL from the PFD's start at tt (bench
loop, run settle: the charge-pump path on transistors, oscillator and dividers fitted). Run settle
printed the same figures there as in the clean-clone CI run of 0b3f5b2, which the plot shows;
in the clean-clone CI run of 5c78b43 it locked in 183.9 ns (184 before), 35.9 kHz and 7.4 ps off
over the last 32 REF cycles.

![Lock transient](img/lock_settle_tt.png)

### Phase noise by source

Phase noise at 3.6 GHz by source and in total at tt (bench model's estimate: ISF and .noise, the
kit's default BSIM-CMG flicker coefficients).

![Phase noise by source, tt](img/phase_noise_tt.png)

### Logic layout

The routed logic, hutil_ctrl, from bench flow's run (flow/layout_png.py on its 6_final.gds:
M3 blue, M4 red, M5 green, M6 orange, M7 purple; the power grid's M5 and M6 stripes are the
wide ones).

![Routed logic](img/layout_logic.png)

## What was not run or not met

Not run:

- `make ilfd-sweep` ran once, on the three-line injection switch (Tracking divider, above); the
  divider under more than five seeds was not run.
- Bench bias_seeds' slow collapse runs at tt in CI; at ss and ff it ran only as development runs
  (Bias, above), where at ss Iref came back up to 129 ns after the release, over the 100 ns
  target on 6 of 32 dies.
- `make wire2` and `make crossings` (Margins) ran on 331ddcf and were not run again on the
  three-line injection switch or the timer-ended bias; the plots were not made again either.
- Bench loop at the crossings: each block's shortest bench ran there; the loop's rows ran at the
  three corners and at 0.3 fF only.
- The MMD was not run under the specification's mismatch.
- The divider's lock range in the loop model is stated, not measured by bench model (bench ilfd's
  chirps measure the present divider's lock edges).
- The charge pump's calibration in CI runs by the logic's rule, not by the logic: cp seeds
  (bench model, every die) and bench cp (the nominal die) read csense and cref in transient
  ladders of codes and take each decision as the successive approximation of hutil_cpcal does,
  each die's threshold its own comparator's switching point measured at the corner's temperature
  (bench cmp's offset deck on the same draws); run tr holds calclk low. The logic's search
  clocking the comparator on transistors runs in `make cp-cal-tr` only (the nominal die at tt, ss
  and ff, drawn die 1 at ss), outside CI for its cost: it ends on the rule's code on the nominal
  die and one step below cp seeds' code on die 1 at ss (Results, The pump's calibration with the
  logic in the loop).
- The tracking comparator on VCTRL (R50) is not built, so the spur with its kickback was not run.
  hutil_cmp's offset was read at a vdd/2 common mode only (bench cmp); about 0.15 V and 0.55 V only
  +-1 mV decisions on the nominal cell at tt, 25 C were run.
- The loop model's law of the pump's code is the pump's, (16 + c)/(16 + 12) about the nominal
  die's code 12 (bench model at tt on b9c32a6, the parameters of bench logic); in the logic's
  bench the comparator's threshold at target is the model's default, and the sense node's
  settling after a code change, which PUMP_SETTLE must cover, is not taken from a transistor run.
- Bandwidth and peaking over the charge pump's dies: bench model judges each channel on the
  nominal pump and on the eight dies at their calibrated codes (at tt on b9c32a6: codes 6 to 37;
  5.48 to 7.04 MHz, the highest on die 6 at N = 11.9, and 1.00 dB at most, die 7 at N = 11.6);
  uncalibrated dies are not judged.

Not met:

- **Bench cmp's cost.** 240, 226 and 308 CPU-seconds at tt, ss and ff (Clocked comparator, bench
  cmp; 462, 459 and 605 before), against a target of 3 CPU-minutes a corner.
- **Supply pushing and drift of the VCO (R20).** Not mended: d ln f / d vdd and the fixed-band
  drift from -40 to 125 C at the same supply (bench vco's dlnf_dvdd_* and drift_pct) are far from
  what the window can hold. Five attempts (vdd/R, a vbp amplifier, a self-biased reference, an
  ideal fixed line, threshold-difference and beta-multiplier references; Design failures,
  section hutil_vco) show that the current must be nearly independent of vdd, free of resistors
  and must track the process; the structure that they point to is not built. In bench model's
  drift cases (drift_*), lock is lost both ways at tt, ss and ff, since the fixed band moves by
  vco_drift_pct against a window of about +-10 %; a new search recovers it.
- **Charge pump under mismatch.** The table's cp_mismatch rows are the pump before its balance and
  calibration (clean-clone CI run). The balanced and calibrated pump's figures over dies are in
  Results, Charge pump over dies; they come from runs at one corner each, not yet from a
  clean-clone CI run. The calibration's comparator (hutil_cmp) is not in the library yet, so the
  figures take its offset as 0. The UP/DN mismatch at the window's edges at 125 C was 3.4 to 4.9 %
  against a design aim of 3 % before the balance (the pump's development benches); not run since.
- **The loop on the worst die.** On the balanced, calibrated pump, bench loop on each corner's
  worst dies of seeds 1 to 8 (`make loop-dies`: by UP/DN and by Icp x R1, hutil_cp, hutil_pfd and
  hutil_bias drawn; Closed loop, Bench loop on the pump's worst die) locked at tt, ss and ff with
  spurs of -62.6 to -64.4, -44.7 to -45.1 and -52.7 to -53.7 dBc and the loop model within 4.7 to
  6.9, 9.9 to 15.3 and 3.5 to 3.6 % of the transistor runs (rows -35 dBc and 20 %); these are
  development runs, and CI runs bench loop on the cells as drawn. The model still takes one reset
  pulse for UP and DN, where a drawn PFD's differ by up to 9.3 ps at ss (seeds 1 to 8, cp seeds' PFD deck, development
  run), and the
  comparator's offset is taken as 0 in the calibration the runs use. On the former pump (a die's
  mismatch of 76 to 124 %, the clean-clone CI run of ff7c926) the model's charge per cycle had
  differed from run tr's by 26.5 % at ss.
- **The MMD's first moduli (R30).** hutil_mmd loads M = 8 at reset, so the logic's first moduli
  after the close do nothing: FB's first three edges land -1.28, -3.01 and -2.78 ns from REF's at
  N = 14.4 (bench model, tt), against 0.5 ns. A reset that loads the pins (+0.38, +0.21 and
  +0.03 ns in the model) and a second modulus before the first edge are not built.
- **Lock detector inputs.** hutil_ctrl's lock detector takes the PFD's UP and DN, and hutil_top
  has no pins for them; the loop model feeds them, no transistor run does.
- **Design targets.** The divider's free-running ratio over the six corner and temperature runs
  is outside the plan's +-2 % on band 0 (tracking divider, above). The PFD's reset pulse
  (pfd_reset_ps) is outside the plan's 25 to 40 ps at tt and ss. The band overlap at ss is under
  the design target of 40 %. The bank's mid-window steps at ss exceed the plan's 6 to 7 %, so
  CAL_TOL is 7 % (plan 4 %) and the hops' margin to 1 us comes from fast gear; a finer bank or a
  VCO whose frequency spreads less over the corners would widen it. The divider's least margin
  over `make ilfd-sweep` (6.14 %, seed 1, ff, -40 C, upper window end) is under the design target
  of 10 %: its held pushes read short of their aim by a divider still settling its phase, and the
  three-line switch's down lock edge at the upper window end at -40 C is -10.3 to -13.1 %. Bench model's VCO decks start from an
  en edge and read the window's low end about 2 to 3 % low (band 0 at ss, 125 C: 6.72 GHz in bench
  model against 6.93 in bench vco); a start from the operating point broke the jitter estimate's
  line deck and run settle at ff, and was reverted.
- **Numerics.** Bench ilfd's decks stop under a 7 ps maximum step: at ff on every seed of the
  recorded sweep (106 ns in at ff, 125 C), and at tt, -40 C in the clean-clone CI run of 5c78b43
  (68 ns in); earlier, Gear's method and chgtol = 1e-16 stopped too. The bench runs ff at 5 ps
  first and reruns a stopped deck at 5 ps; the cause (ngspice or the model's code) is not shown.
  Bench ilfd's end-band chirps can read 0 on a divider that runs on (Tracking divider, above). The divider's share of the random jitter does not repeat within about 16 % either way
  (Design failures, section Jitter estimate): the same kicks read 0.0180, 0.0193 and 0.0208 ps
  (one ISF deck, three decks, three with the one deck's phases; tt); its shifts of about 10 fs sit
  at the fit's residual, and it is 0.002 % of rj squared.
- **Margins.** Row hop at ss with doubled wire loads, and row bandwidth at ff devices with R and C
  x1.2 (Margins, above).
- **CI time (R25).** The clean clone of 5c78b43 took 2838 s of wall time on 8 cores (2005 s for
  the rows, 766 s for the four planted faults, the rest tests and builds) and 331 CPU-minutes:
  2.3 minutes over the 45 allowed, and over the 180 CPU-minutes that a 2-core machine would need
  to finish within CI's 120 minutes. The costs that the run states: bench ilfd 49 CPU-minutes of
  ngspice for its six runs (ff, -40 C 820 CPU-seconds), bench mmd's six runs (ff, -40 C under all
  three steppings), bench model at three corners in the rows and in the pump fault's reruns. Read
  from the run folders' times: the loop's corners took 14 to 16 minutes, bench flow started 19th
  by the limits file's row order, 19 minutes in, and ended the rows' part at 33, and its fault's
  rerun took 12.5 minutes of the faults' 12.8. The clean clone of 71fc456 took 3139 s (rows
  2313 s, faults 746 s) and 373 CPU-minutes; the cuts between the two are in Design failures,
  section CI. The clean clone of 0b3f5b2, on the former divider and bias, took 2373 s.

These items stand on the sign-off's pending list; no release is cut while one does.
`signoff run signoff/hutil.toml --release` on 4f48696 ended SIGNOFF PASS (spec 25 of 25 rows,
faults 4 of 4): every pending item is a design target or a part of the plan, not a sign-off
item. It was not run on this revision.
