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

Figures from `signoff run signoff/ravix.toml` on 2026-12-20 (whole run, schematic with estimated wire loads;
no block is drawn yet) and, for the converter at 0 FS, from `signoff sim signoff/ravix.toml converter --corner tt
--at vin_fs=0.0` on the same day. The worst corner is named. Rows that the specification judges on an extracted
layout or on the model are not met until those exist, and stand in `signoff/pending`.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| DC error, converter on transistors (0 FS) | at most 1 %FS | 0.020 %FS | tt | schematic |
| Total power during conversion (0 FS) | at most 3.5 mW | 1.43 mW | tt | schematic |
| SAR code against its sampled residue (0 FS) | at most 2 LSB | 0.35 LSB | tt | schematic |
| First OTA DC gain | at least 60 dB | 65.7 dB | ff, 1.32 V, 125 C | schematic (extracted required) |
| First-integrator loop phase margin | at least 55 deg | 73.9 deg | ff, 1.32 V, 125 C | schematic (extracted required) |
| First-integrator settling at 20 ns | at most 0.1 % | 0.034 % | ss, 1.08 V, -40 C | schematic (extracted required) |
| First OTA CMFB phase margin | at least 45 deg | 58.2 deg | ff, 1.32 V, 125 C | schematic (extracted required) |
| Second-integrator loop phase margin, both phases | at least 55 deg | 66.5 deg | ss, 1.08 V, -40 C | schematic |
| Second OTA CMFB phase margin | at least 45 deg | 45.7 deg | ss, 1.08 V, -40 C | schematic |
| Bias start-up after a 1 us ramp, 1.08 V, -40 C | at most 2 us | 0.67 us | ss | schematic |
| Switch on-resistance against settling budget | at most 1 | 0.61 | ss, 1.08 V, -40 C | schematic |
| Residue sampled by the array | at most 0.5 LSB | 0.13 LSB | ss, 1.08 V, -40 C | schematic |
| Output common modes after a supply ramp | at most 20 mV | 27.4 mV (missed) | ss, 1.08 V, -40 C | schematic |
| SNDR at -6 dBFS, mismatch, peak SNDR, ideal 8-bit SNR | see specification | not built | | model |
| SAR logic bench, reset test, routed slack | see specification | not built | | RTL, routed netlist |

The converter run at one corner and level cost 12.4 core-minutes on this machine, against a budget of 10, while
three other simulations shared it.

## Commands

The main job, the whole converter on transistors at the typical corner (+0.5 FS):

    make converter

The tests (builds the SAR logic for co-simulation, then runs the measurement code's tests):

    make test

Sign-off is `signoff run signoff/ravix.toml`. The `signoff` command is a tool the project needs and does not
contain. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list, `signoff/pending`.
