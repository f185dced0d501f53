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

RESULTS_TABLE

## Commands

The main job, the whole converter on transistors at the typical corner (+0.5 FS):

    make converter

The tests (builds the SAR logic for co-simulation, then runs the measurement code's tests):

    make test

Sign-off is `signoff run signoff/ravix.toml`. The `signoff` command is a tool the project needs and does not
contain. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list, `signoff/pending`.
