# nyapeakslope

nyapeakslope is one self-triggered readout channel for a CdTe strip detector on IHP SG13G2, to be shipped as a hard macro with production trim. A charge-sensitive amplifier feeds a slew-limited CR-RC2 shaper whose transconductor resistors limit their current, so large charges peak later. A peak detect-and-hold catches whatever peak arrives, and a Wilkinson ramp with one comparator converts the held value into an 8-bit code.

## 1 Status

No circuit or bench has been built yet. A first cut of the conversion control (rtl/conversion_control.sv) compiles in Icarus and passes Verilator lint, and has not been simulated. The project holds the locked limits of the specification and its sign-off configuration, and every row of the specification stands open in signoff/pending with its reason. There are no results to quote.

## 2 Commands

The tests run with the command below, which runs sign-off on each configuration in signoff/ and prints the open items.

    make test

The project needs `signoff`, its sign-off command. Only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is still an open item.
