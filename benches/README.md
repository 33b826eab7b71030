# Benches

One ngspice control script per measurement. `ciliafront sim` wraps each around the generated netlist: it writes the
kit's `.spiceinit`, the model-library lines of the corner, `.include`s the netlist, and replaces the `{{NAME}}`
placeholders below. Ideal sources live here, around the block (the supply, the microphone source, the off-chip
AC-coupling capacitor, the ADC's input load), never inside it.

Every figure a bench measures is printed on a line `RESULT <key> <value>`; the checker holds it against the row of
`spec/preamp.toml` whose `bench`/`key` name it. Waveform data for plots go to `{{OUT}}.<name>.dat` (wrdata).

Placeholders filled by the CLI: `TOP` (top cell), `VDD` (corner supply), `G0..G3` (one-hot gain select, volts),
`RSRC` (microphone source resistance), `OUT` (output prefix), `SEED`, `TEMP` (corner temperature, C), `EXT` (board parts a design names at its pins, such as the `ext` reference's capacitor on vref; a comment line otherwise), and the bench's own `*@param NAME full short`
lines: the full form runs by `make sim`, the short form in CI (`make test`).

| bench | measures |
|---|---|
| op.spice | supply current, output CM vs reference, reference voltage, nominal differential offset |
| ac.spice | gain at 1 kHz, flatness 100 Hz-10 kHz, -3 dB corner, attenuation at 1.024 MHz (Bode data) |
| noise.spice | input-referred noise 100 Hz-10 kHz, reference noise (density data) |
| thd.spice | THD of 80 mV peak at 1 kHz, harmonics 2-9 (spectrum data) |
| offset.spice | differential offset over a fixed-seed mismatch Monte Carlo: abs(mean) + 3 sigma |
| psrr.spice | input-referred PSRR at 1 kHz and 10 kHz |
| startup.spice | settling of the outputs after a 100 us supply ramp |
| stb.spice | loop gain of every feedback loop (reference buffer, bias, preamp CM and differential) by Tian's method: phase margin, gain margin, unity-gain frequency (Bode data) |
| kick.spice | ring after 200 fC kicks on vref and on the outputs (common mode, differential), 2 ns maximum step: decay of the ring over 9 us |

`stb.spice` breaks each loop with `*@probe NAME SUBCKT NET DEVICE.PIN` lines: for that bench only, the CLI writes a
copy of the netlist in which that one device terminal is moved from NET onto its own net, with the bench's
`stb_probe` subcircuit between the two halves (`{{PROBE_NAME}}` is its instance path). The block netlist that layout
and LVS use never holds the probe. Lines sharing a NAME are alternatives for other kits and designs; the first whose
device has NET at that pin is taken, and a bench none of whose alternatives match stops with an error.
