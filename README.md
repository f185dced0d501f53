# Ravix

Ravix is a reduced-sample-rate cascaded sigma-delta ADC IP for IHP SG13G2. A second-order switched-capacitor loop
with a 1-bit StrongARM quantizer runs at fs = 20 MHz, and a 6-bit SAR digitizes the loop's residue
x2 - gamma*v1 once every eight cycles, so the output words come at 2.5 MS/s for a 312.5 kHz band (OSR 32).
The design targets 66 dB SNDR at -6 dBFS from 1.08 to 1.32 V and -40 to 125 C.

```
 vin ─►[INT1 a1=0.4]─x1─►[INT2 a2=0.625, b2=0.5]─x2─►[QUANTIZER]─v1─► F1 ─┐
          ▲ DAC ±VR        ▲ DAC ±VR                 │         │           (+)─► y (2.5 MS/s)
          └────────────────┴──────────── v1 ◄────────┘         ▼           │
                                   x2 ─►[CDAC: x2 − γ·v1, 6-bit SAR]──► F2 ─┘
 clk ─►[CLKGEN]─ p1 p1d p2 p2d qclk        [SAR COMPARATOR]◄─► SAR logic (SystemVerilog)
 [BIAS] ─ vbn vbp to both OTAs
```

## Results

Figures from a whole `.ci/run` on a clean clone of commit ba4aa2a on 2026-12-21 (the three configurations in
`signoff/`). The commit after it adds a comment block to `cells/ravix_ota1.spice`, moves the Miller fault patch's
hunk to the shifted line, redraws `doc/img/ravix_int1.png` and rewrites this README; it changes no device. The
first integrator is drawn: its rows are judged on the extraction of `ravix_int1` (capacitance only), and every
deck that places it runs on that extraction. The other blocks are schematics with estimated wire loads. The
worst corner and level are named; the crossing corners are in `signoff/crossings.toml`.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| DC error, converter, typical (`dc_error_tt`) | at most 1 %FS | 0.098 %FS | tt, -0.5 FS | schematic, first integrator extracted |
| DC error, converter, every corner (`dc_error`) | at most 1 %FS | 0.27 %FS | ff, 1.32 V, 125 C, -0.5 FS | schematic, first integrator extracted |
| DC error, stretch | at most 0.5 %FS | 0.27 %FS | ff, 1.32 V, 125 C, -0.5 FS | schematic, first integrator extracted |
| Total power during conversion (`total_power`) | at most 3.5 mW | 1.44 mW | tt | schematic, first integrator extracted |
| SAR code against its residue (`sar_code_error`) | at most 2 LSB | 0.65 LSB | ff, 1.32 V, 125 C, -0.5 FS | schematic, first integrator extracted |
| First OTA DC gain (`ota1_dc_gain`) | at least 60 dB | 65.7 dB | ff, 1.32 V, 125 C | extracted |
| First-integrator loop phase margin (`int1_pm`) | at least 55 deg | 70.2 deg | ff, 1.32 V, 125 C | extracted |
| First-integrator settling at 20 ns (`int1_settling`) | at most 0.1 % | 0.038 % | ss, 1.08 V, -40 C | extracted |
| First OTA CMFB phase margin (`ota1_cm_pm`) | at least 45 deg | 48.1 deg | ff, 1.32 V, 125 C | extracted |
| First OTA gain over the -3 dBFS swing (`ota1_swing_gain`) | at least 45 dB | 49.1 dB | ff, 1.32 V, 125 C | extracted |
| Second-integrator loop phase margin (`int2_pm`) | at least 55 deg | 65.9 deg | ss, 1.08 V, -40 C | schematic |
| Second OTA CMFB phase margin (`ota2_cm_pm`) | at least 45 deg | 51.8 deg | ss, 1.08 V, -40 C | schematic |
| Second OTA gain over 0.45 V of output (`ota2_swing_gain`) | at least 38 dB | 41.8 dB | ff, 1.32 V, 125 C | schematic |
| Common-mode recovery from either rail (`cm_recovery`) | at most 400 ns | 250 ns | ss, 1.08 V, -40 C | schematic, first integrator extracted |
| Steady output common mode (`cm_error`) | at most 10 mV | 9.2 mV | tt (x2) | schematic, first integrator extracted |
| Output common modes after a supply ramp (`powerup_cm`) | at most 20 mV | 8.4 mV | ss, 1.08 V, -40 C | schematic, first integrator extracted |
| Bias start-up after a 1 us ramp (`bias_startup`) | at most 2 us | 0.67 us | ss | schematic |
| Switch on-resistance against budget (`switch_ron`) | at most 1 | 0.61 | ss, 1.08 V, -40 C (every corner) | schematic |
| Residue sampled by the array (`residue_error`) | at most 0.5 LSB | 0.24 LSB | ss, 1.08 V, -40 C | schematic |
| Array connection after qclk (`array_connect_delay`) | at least 5 ns | 8.29 ns | ff, 1.32 V, 125 C | schematic |
| Quantizer input kick at the strobe (`quantizer_kick`) | at most 1 mV | 2.76 mV (missed) | ff, 1.32 V, 125 C | schematic |
| SAR ramp error beyond quantization (`sar_ramp_error`) | at most 0.3 LSB | 0 LSB | every corner | schematic |
| Clock non-overlap, quantizer and SAR comparator decision | 1 ns, 5 ns, 10 ns | 1.40 ns, 1.77 ns, 5.13 ns | worst corner each | schematic |
| First-integrator noise, -6 dBFS (`int1_noise_snr`) | at least 73.4 dB | 69.9 dB (missed) | ff, 1.32 V, 125 C | extracted, estimate from .noise |
| Offsets over 20 seeds (`int1_offset`, `quantizer_offset`, `sarcomp_offset`) | 0.5 %FS, 18 mV, 9 mV | 0.38 %FS, 7.3 mV, 3.6 mV | ss; ff; ff | extracted (integrator), schematic |
| Miller capacitors at a quarter (planted fault) | must fail `int1_pm` | caught, 11.8 to 17.8 deg | every corner | extracted |
| Drawn core: DRC, LVS, settling on its extraction, wrong-plate fault (`signoff/int1.toml`) | 0 errors, match, 0.1 %, caught | 0, match, 0.038 %, caught by LVS | ss, 1.08 V, -40 C | extracted |
| Crossings at 1.08 V, 125 C (`signoff/crossings.toml`) | as the rows above | settling 0.028 %, int2 PM 72.8 deg, OTA2 CM PM 48.6 deg, recovery 250 ns, CM error 16.7 mV (missed) | ss, ff and tt at 1.08 V, 125 C; ff at 1.32 V, -40 C; ss with bcs passives | schematic, first integrator extracted |
| SAR logic bench, reset test, routed slack and violations (`sar_bench`, `sar_reset`, `sar_setup_slack`, `sar_hold_slack`, `sar_route_violations`) | 0, 0, at least 0 ns, at least 0 ns, 0 | 0, 0, 8.12 ns, 0.206 ns, 0 (`signoff sim` runs, not yet in a CI run) | slow for setup, fast for hold | RTL, routed netlist |
| Bit counter one cycle late (planted fault) | must fail `sar_bench` | caught, 3430 failures (`signoff sim` on a patched copy) | tt | RTL |
| SNDR, mismatch SNDR, peak SNDR, ideal 8-bit SNR | see the specification | not built | | model |

The model, the datasheet and the resize of the first integrator that the noise budget asks for are not built
yet, and stand with every missed row in `signoff/pending`. The budget itself, the
crossings and the offsets are in `doc/design_note.rst` and `doc/crossings.rst`, the layout in `doc/layout.rst`.

## CI time

The last whole `.ci/run` on a clean clone (commit ba4aa2a, this machine, 8 cores, Xeon at 2.0 GHz, empty HOME)
took 4781 s (80 minutes) of wall time and 506.6 core-minutes (`times`: 504.9 user and 1.6 system minutes of
everything it ran). It ended SIGNOFF OPEN for `signoff/crossings.toml`, SIGNOFF PASS for `signoff/int1.toml`
and SIGNOFF OPEN for `signoff/ravix.toml`, with 168 tests passed. The longest single run was the converter at tt,
+0.5 FS: 71.9 minutes of wall time, 61 core-minutes, in two attempts.

This misses the budget. The nine converter runs took 366 core-minutes: six got through at the first setting
(Gear, xtrtol = 35) in 31 to 32 core-minutes each, and three (tt at 0 and +0.5 FS, ff at -0.5 FS) stopped with
"timestep too small" and were repeated at xtrtol = 7, 55 to 61 core-minutes in all. The next largest were
residue (three runs, 32 minutes of wall time), common-mode recovery (six, 30), the SAR ramp (three, 26
core-minutes) and power-up (one, 21 minutes of wall time). A converter run thus costs three to six times the
10 core-minutes it may take, and its limit (115 minutes) is not three times its longest run. On a 2-core machine
this CI would take about four hours. `doc/design_note.rst` (Simulation time) has what was measured: drawing the
first OTA in wider fingers took its extraction from 401 to 208 transistors and cut a Newton iteration from 11.8
to 8.7 ms with three runs sharing the machine; every wider tolerance, larger step bound or the trapezoidal rule cut the iterations by up to
four times, but stopped where an RC-delayed inverter of the clock generator switches, or (the trapezoidal
rule) let the residue leave the SAR's range at ff.

## Commands

The main job, the whole converter on transistors at the typical corner (+0.5 FS):

    make converter

The tests (builds the SAR logic for co-simulation and the drawn first integrator, then runs the measurement
code's tests):

    make test

Sign-off is `signoff run signoff/ravix.toml`, with `signoff/int1.toml` for the drawn core (DRC, LVS and its
extraction) and `signoff/crossings.toml` for the crossings of the corners. The `signoff` command is a tool the
project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list, `signoff/pending`.

Longer runs outside CI: `make crossings` (each block's shortest bench at the crossings), `make headroom` (device
headroom on the schematic), `make converter-levels` (the converter at more DC levels) and `make layout-png`.
