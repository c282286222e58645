* no subcircuit, and a multiplier on a capacitor
X0 a b cap_cmim l=5.65u w=5.65u M=2
