# Design-closure findings, session 1 (rf_div on SKY130)

Measured with the generator's own benches on a copy of `designs/rf_div.toml` and on a patched netlist; not landed
(it needs a topology change that was not yet in the Rust block builders, and there was no time to re-run CI).

- Start-up fails at every corner because the 2 uF input coupling capacitor charges only through R1+R2 (tau about
  150 ms): outp rails at 1.09 V, outn at 0.014 V for the whole 20 ms run; a 400 ms run settles by about 300 ms.
  Hand analysis P5 said so: 20 ms needs an input precharge, which this variant lacks.
- The reference filter bypass opens at about 1 ms at slow, when its 0.42/2 switch has brought vf only to 0.528 V
  (vd 0.550 V); the pseudo-resistor then holds it: 7.8e11 ohm at slow, 7.6e10 at typ, 6.7e8 at fast (measured).
  A 1000x spread: no pseudo-resistor size serves both slow and fast; the timer must be longer (`ref.por_cap` m 4 -> 32).
- The reported slow-corner state (vocm -122 mV, vref 0.61 V) and typ gain 3.6 = 0.128 / MC offset 227 mV are solver
  failures, not circuit states: the benches take their operating-point guess from the end of the 20 ms start-up run,
  which is railed; from there ngspice's DC solve fails and falls back to a pseudo-transient whose end point breaks
  current balance. From a settled 400 ms state the slow op converges normally (idd 89.1 uA, vocm error 0.61 mV,
  vref/vdd 0.501). So the start-up fix also repairs these rows; until then the datasheet shows them failing.
- Topology change that closes it (tested by patching the generated netlist): precharge `in` to vref while `en` is
  high, NMOS lvt W=5000 (nf=50) L=0.15 and PMOS lvt W=10000 (nf=100) L=0.35 (at slow a 500/0.15 NMOS measures 2.1 kohm),
  `en`/`enb` from the reference's power-on timer; plus `ref.sink` m 12 -> 16 (stops the reference buffer bursting in
  the slow THD run). Result: 105 of 109 checks pass over typ, slow, fast, sf, fs and MC: current <= 166.3 uA, start-up
  0.66-2.24 ms, PSRR 1 kHz >= 52.8 dB, vref noise <= 1.437 uVrms, MC offset 13.2 mV; THD still fails at typ
  (0.153 %) and fast (0.199 %) with a 0.31-0.34 V output DC shift during the run (the reference buffer again):
  its compensation is the next item, with 3.7 uA of current budget left at fast.

## Session 2: landed (all 109 row-corner checks pass, five corners + MC, full forms)
- Input precharge landed as a block change: `pre.inn`/`pre.inp` switch `in` to vref while `en` is high; `en`/`enb` come
  from the reference's timer (a second inverter gives a sharp `enb`), `ref.por_cap` m 4 -> 32. Start-up 0.66 ms (fast),
  1.0 ms (typ), 2.23 ms (slow).
- THD: the reference buffer rang at 1.2 MHz once the 80 mV signal moved the operating point (closed-loop output
  impedance peaked at 3.9 kOhm at 1.4-2.5 MHz: about 20 pF of input-pair and CMFB gates on vref against a 20 pF Miller
  cap). With vref forced by an ideal source THD was 0.008 %, which located it. A nulling resistor in series with the
  Miller cap (`ref.rz`, xhigh_po 0.35 x 5 um) removed the peak (< 2 kOhm, above 10 MHz): THD 0.0141 % typ, 0.0574 %
  slow, 0.0278 % fast. Raising the Miller cap alone (x2-x4) did not: 0.36-0.81 %.
- Offset MC |mean| + 3 sigma fell from 15.2 mV to 11.5 mV with the stable buffer. `ota.load` m 2 -> 3 was tried and
  rejected (40 mV systematic offset).
- One start-up run per gain now gives each gain its own operating-point guess.
