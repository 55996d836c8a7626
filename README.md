# jactap

jactap is a 1.8 GHz dual-mode differential CMOS power amplifier macro on IHP SG13G2. A resistively loaded driver feeds a high-power (HP) and a low-power (LP) cascode cell, each on its own tap of one autotransformer winding, with the 50 ohm differential load across the whole winding. At enable, a successive-approximation loop in SystemVerilog sets each cell's gate bias so that a scaled replica draws a fixed multiple of the reference current IREF.

```
            +--> HP slice --> HP cell (CS lv / CG hv) --> HP tap --+
 RFIN_P/N --+                                                      |-- autotransformer --> RFOUT_P/N
            +--> LP slice --> LP cell (CS lv / CG hv) --> LP tap --+   (VPA at centre tap)    50 ohm diff
                                 ^          |
     IREF --> bias DAC x2 -------+-- replica --> sense mirror --> comparator --> cal_ctrl
                                                                                   ^ CLK, EN, MODE
```

## Status

No circuit is built yet. The repository holds the sign-off configuration, the locked limits and the pending list, and CI runs sign-off on them. Every row of the specification, every cell, the layout of the core and the four planted faults stand in `signoff/pending` as not built.

## Results

| Figure | Value | Run |
|---|---|---|
| every specification row | not measured | no bench exists yet |

## Commands

Run the whole-circuit bench at typical (it fails until the chip bench exists):

    make main

Run the tests, that is sign-off on every configuration in `signoff/`, followed by the pending list:

    make test

## Tools

The project needs `signoff`, the sign-off command installed on this machine, as well as ngspice, xschem and Icarus Verilog with the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Bench CPU time

No bench exists yet, so no CPU time is recorded.
