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

Figures from a whole `.ci/run` on a clean clone of commit 488d198 on 2026-12-21 (the three configurations in
`signoff/`); later commits changed the converter's tolerance, the docs and no circuit. The first integrator is drawn: its rows are judged on the extraction of `ravix_int1` (capacitance
only), and every deck that places it runs on that extraction. The other blocks are schematics with estimated wire
loads. The worst corner and level are named; the crossing corners are in `signoff/crossings.toml`.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| DC error, converter, typical (`dc_error_tt`) | at most 1 %FS | 0.020 %FS | tt, 0 and +0.5 FS (-0.5 FS still running) | schematic, first integrator extracted |
| DC error, converter, every corner (`dc_error`) | at most 1 %FS | 0.29 %FS | ff, 1.32 V, 125 C, -0.5 FS (ff +0.5 FS still running) | schematic, first integrator extracted |
| DC error, stretch | at most 0.5 %FS | 0.29 %FS | ff, 1.32 V, 125 C, -0.5 FS | schematic, first integrator extracted |
| Total power during conversion (`total_power`) | at most 3.5 mW | 1.43 mW | tt | schematic, first integrator extracted |
| SAR code against its residue (`sar_code_error`) | at most 2 LSB | 0.63 LSB | tt | schematic, first integrator extracted |
| First OTA DC gain (`ota1_dc_gain`) | at least 60 dB | 66.3 dB | ff, 1.32 V, 125 C | extracted |
| First-integrator loop phase margin (`int1_pm`) | at least 55 deg | 68.6 deg | ff, 1.32 V, 125 C | extracted |
| First-integrator settling at 20 ns (`int1_settling`) | at most 0.1 % | 0.038 % | ss, 1.08 V, -40 C | extracted |
| First OTA CMFB phase margin (`ota1_cm_pm`) | at least 45 deg | 46.6 deg | ff, 1.32 V, 125 C | extracted |
| First OTA gain over the -3 dBFS swing (`ota1_swing_gain`) | at least 45 dB | 48.5 dB | ff, 1.32 V, 125 C | extracted |
| Second-integrator loop phase margin (`int2_pm`) | at least 55 deg | 65.9 deg | ss, 1.08 V, -40 C | schematic |
| Second OTA CMFB phase margin (`ota2_cm_pm`) | at least 45 deg | 51.8 deg | ss, 1.08 V, -40 C | schematic |
| Second OTA gain over 0.45 V of output (`ota2_swing_gain`) | at least 38 dB | 41.8 dB | ff, 1.32 V, 125 C | schematic |
| Common-mode recovery from either rail (`cm_recovery`) | at most 400 ns | 250 ns | ss and ff | schematic, first integrator extracted |
| Steady output common mode (`cm_error`) | at most 10 mV | 13.8 mV (missed) | ff, 1.32 V, 125 C | schematic, first integrator extracted |
| Output common modes after a supply ramp (`powerup_cm`) | at most 20 mV | 8.4 mV | ss, 1.08 V, -40 C | schematic, first integrator extracted |
| Bias start-up after a 1 us ramp (`bias_startup`) | at most 2 us | 0.67 us | ss | schematic |
| Switch on-resistance against budget (`switch_ron`) | at most 1 | 0.61 | ss, 1.08 V, -40 C (every corner) | schematic |
| Residue sampled by the array (`residue_error`) | at most 0.5 LSB | 0.24 LSB | ss, 1.08 V, -40 C | schematic |
| Array connection after qclk (`array_connect_delay`) | at least 5 ns | 8.3 ns | ff, 1.32 V, 125 C | schematic |
| Quantizer input kick at the strobe (`quantizer_kick`) | at most 1 mV | 5.6 mV (missed) | ss, 1.08 V, -40 C | schematic |
| SAR ramp error beyond quantization (`sar_ramp_error`) | at most 0.3 LSB | 0 LSB | every corner | schematic |
| Clock non-overlap, quantizer and SAR comparator decision | 1 ns, 5 ns, 10 ns | 1.40 ns, 1.65 ns, 2.78 ns | worst corner each | schematic |
| First-integrator noise, -6 dBFS (`int1_noise_snr`) | at least 73.4 dB | 70.0 dB (missed) | ff, 1.32 V, 125 C | extracted, estimate from .noise |
| Offsets over 20 seeds (`int1_offset`, `quantizer_offset`, `sarcomp_offset`) | 0.5 %FS, 18 mV, 9 mV | 0.55 %FS, 25.2 mV, 13.3 mV (missed) | ss (tt and ff miss too); ff; ff | extracted (integrator), schematic |
| Drawn core: DRC, LVS, settling on its extraction (`signoff/int1.toml`) | 0 errors, match, 0.1 % | 0, match, 0.038 % | ss, 1.08 V, -40 C | extracted |
| Crossings at 1.08 V, 125 C (`signoff/crossings.toml`) | as the rows above | settling 0.028 %, int2 PM 72.8 deg, OTA2 CM PM 48.6 deg, recovery 250 ns, CM error 16.5 mV (missed) | ss, ff and tt at 1.08 V, 125 C; ff at 1.32 V, -40 C; ss with bcs passives | schematic |
| SNDR, mismatch SNDR, peak SNDR, ideal 8-bit SNR, SAR logic bench, reset and routed slack | see the specification | not built | | model, RTL, routed netlist |

The model, the SAR logic bench and flow, the datasheet and the resize of the first integrator that the noise
budget asks for are not built yet, and stand with every missed row in `signoff/pending`. The budget itself, the
crossings and the offsets are in `doc/design_note.rst` and `doc/crossings.rst`, the layout in `doc/layout.rst`.

## CI time

The last whole `.ci/run` on a clean clone (this machine, 8 cores, Xeon at 2.0 GHz) started at 04:33 UTC. When
this was written, 89 minutes in, `signoff/crossings.toml` (SIGNOFF OPEN, 150 s) and `signoff/int1.toml` (SIGNOFF
PASS, 6 minutes) were done, and `signoff/ravix.toml` had its last two converter runs still going. The CI's own
core-minute count was not read, since the run had not ended (the script now prints it with `times`).

The converter bench misses its budget of 10 core-minutes, and so does the whole run its 210 core-minutes. One
converter run cost 39 to 40 core-minutes with eight runs sharing the cores, and the three typical points stopped
with "timestep too small" at the faster setting and reran at the landed one, 66 to 72 core-minutes in all, the
longest runs. The nine runs alone take over 400 core-minutes, so this CI cannot finish within 120 minutes on a
2-core machine. The SAR ramp costs 7 to 9 core-minutes a corner and power-up 11. `doc/design_note.rst`
(Simulation time) has the measurements; the stops all fall where an RC-delayed inverter of the clock generator
switches, and that is where the next saving lies. After that run the converter takes the landed setting
(xtrtol = 7) from the start, about 40 core-minutes a run under that load, with a time limit of 115 minutes. CI
now starts two sign-off jobs more than the machine has cores, so the ninth converter run no longer waits for the
first eight.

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
