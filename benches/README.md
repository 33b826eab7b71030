# Benches

One ngspice control script per measurement. `ciliafront sim` wraps each around the generated netlist: it writes the
kit's `.spiceinit`, the model-library lines of the corner, `.include`s the netlist, and replaces the `{{NAME}}`
placeholders below. Ideal sources live here, around the block (the supply, the microphone source, the off-chip
AC-coupling capacitor, the ADC's input load), never inside it.

Every figure a bench measures is printed on a line `RESULT <key> <value>`; the checker holds it against the row of
`spec/preamp.toml` whose `bench`/`key` name it. Waveform data for plots go to `{{OUT}}.<name>.dat` (wrdata).

Placeholders filled by the CLI: `TOP` (top cell), `KIT` (kit name), `VDD` (corner supply), `G0..G3` (one-hot gain select, volts),
`RSRC` (microphone source resistance), `OUT` (output prefix), `SEED`, `TEMP` (corner temperature, C), `EXT` (board parts a design names at its pins, such as the `ext` reference's capacitor on vref; a comment line otherwise), and the bench's own `*@param NAME full short`
lines: the full form runs by `make sim`, the short form in CI (`make test`).

| bench | measures |
|---|---|
| op.spice | supply current, output CM vs reference, reference voltage, nominal differential offset |
| ac.spice | gain at 1 kHz, flatness 100 Hz-10 kHz, -3 dB corner, attenuation at 1.024 MHz (Bode data) |
| noise.spice | input-referred noise 100 Hz-10 kHz, reference noise (density data); with a source resistance also the source's own 4kTRs (`src_rms_uv`) and the chip's share (`vin_chip_rms_uv`) |
| thd.spice | THD of 80 mV peak at 1 kHz, harmonics 2-9 (spectrum data) |
| offset.spice | differential offset over a fixed-seed mismatch Monte Carlo: abs(mean) + 3 sigma |
| psrr.spice | input-referred PSRR at 1 kHz and 10 kHz |
| startup.spice | settling of the outputs after a 100 us supply ramp |
| stb.spice | loop gain of every feedback loop (reference buffer, bias, preamp CM and differential) by Tian's method: phase margin, gain margin, unity-gain frequency (Bode data) |
| kick.spice | ring after 200 fC kicks on vref and on the outputs (common mode, differential), 2 ns maximum step: decay of the ring over 9 us |
| thd_src100/1k/10k.spice | THD (harmonics 2-9, Hann-windowed DFT over whole periods) with the board's 5 kOhm source behind 2 uF, at 100 Hz, 1 kHz, 10 kHz; full-scale input at the selected gain (80 mV at 7.2, 20 mV at 28.8); the coupling capacitor starts in its AC steady state (`.ic`) |
| powerup_100u/10m.spice | power-up with the 5 kOhm source and a 100 us / 10 ms supply ramp, judged against the operating point the bench solves first: the CLI reports `t_pu_ms` (enables released and outp, outn, vref within 10 mV of it), `pu_kick_mv` (largest output excursion after the release) and `pu_release_ms` |
| gainstep_zc/pk/sil.spice | gain change 7.2 -> 28.8 -> 7.2 with the 5 kOhm source, at zero crossings and at peaks of a 20 mV 1 kHz tone, and in silence; the CLI fits tone + DC + drift in 1 ms before and after each change and reports the band-limited (10 kHz) spike and the DC step referred to the input (`spike_uv`, `step_uv`; `spike_raw_uv`, `click_spl_db` beside) |

`stb.spice` breaks each loop with `*@probe NAME SUBCKT NET DEVICE.PIN` lines: for that bench only, the CLI writes a
copy of the netlist in which that one device terminal is moved from NET onto its own net, with the bench's
`stb_probe` subcircuit between the two halves (`{{PROBE_NAME}}` is its instance path). The block netlist that layout
and LVS use never holds the probe. Lines sharing a NAME are alternatives for other kits and designs; the first whose
device has NET at that pin is taken, and a bench none of whose alternatives match stops with an error.
