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

Figures from the CI run of `signoff run signoff/ravix.toml` on 2026-12-20 (schematic with estimated wire loads;
no block is drawn yet). The worst corner and level are named. Rows that the specification judges on an extracted
layout or on the model are not met until those exist, and stand in `signoff/pending`.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| DC error, converter on transistors, typical | at most 1 %FS | 0.078 %FS | tt, -0.5 FS | schematic |
| DC error, converter on transistors, every corner | at most 1 %FS | 0.88 %FS | ff, 1.32 V, 125 C, -0.5 FS | schematic |
| DC error, stretch | at most 0.5 %FS | 0.88 %FS (missed) | ff, 1.32 V, 125 C, -0.5 FS | schematic |
| Total power during conversion | at most 3.5 mW | 1.43 mW | tt | schematic |
| SAR code against its sampled residue | at most 2 LSB | 0.81 LSB | ff, 1.32 V, 125 C, +0.5 FS | schematic |
| First OTA DC gain | at least 60 dB | 65.7 dB | ff, 1.32 V, 125 C | schematic (extracted required) |
| First-integrator loop phase margin | at least 55 deg | 73.9 deg | ff, 1.32 V, 125 C | schematic (extracted required) |
| First-integrator settling at 20 ns | at most 0.1 % | 0.034 % | ss, 1.08 V, -40 C | schematic (extracted required) |
| First OTA CMFB phase margin | at least 45 deg | 58.2 deg | ff, 1.32 V, 125 C | schematic (extracted required) |
| Second-integrator loop phase margin, both phases | at least 55 deg | 66.5 deg | ss, 1.08 V, -40 C | schematic |
| Second OTA CMFB phase margin | at least 45 deg | 45.7 deg | ss, 1.08 V, -40 C | schematic |
| Bias start-up after a 1 us ramp, 1.08 V, -40 C | at most 2 us | 0.67 us | ss | schematic |
| Switch on-resistance against settling budget | at most 1 | 0.61 | ss, 1.08 V, -40 C | schematic |
| Residue sampled by the array | at most 0.5 LSB | 0.13 LSB | ss, 1.08 V, -40 C | schematic |
| Array connection after qclk rise | at least 5 ns | 8.3 ns | ff, 1.32 V, 125 C | schematic |
| Quantizer input kick at the strobe | at most 1 mV | 13.3 mV (missed) | tt | schematic |
| Output common modes after a supply ramp | at most 20 mV | 27.4 mV (missed) | ss, 1.08 V, -40 C | schematic |
| SAR ramp error beyond quantization | at most 0.3 LSB | 0.029 LSB at tt by hand; timed out in sign-off | tt | schematic |
| SNDR at -6 dBFS, mismatch, peak SNDR, ideal 8-bit SNR | see specification | not built | | model |
| SAR logic bench, reset test, routed slack | see specification | not built | | RTL, routed netlist |

A converter run at one corner and level cost 12.5 to 13.6 core-minutes in that CI run, with eight simulations
sharing the machine's eight cores, against a budget of 10. The whole CI run took 38 minutes, 20 of them waiting
for the SAR ramp bench.

## Commands

The main job, the whole converter on transistors at the typical corner (+0.5 FS):

    make converter

The tests (builds the SAR logic for co-simulation, then runs the measurement code's tests):

    make test

Sign-off is `signoff run signoff/ravix.toml`. The `signoff` command is a tool the project needs and does not
contain. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list, `signoff/pending`.
