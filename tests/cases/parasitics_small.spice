* a small extracted netlist in Magic's form, written by hand for tests/test_parasitics.py
.subckt small A B OUT VSS
X0 o2__a_10_20t0 A VSS VSS sg13_lv_nmos w=1u l=1u
Rw0 o2__a_10_20t0 o2 12.5
C0 o2__a_10_20t0 VSS 2.5f
C1 o2 OUT__label3x 1e-15
C2 OUT VSS 0.5p
Cw3 o2 o2__a_10_20t0 300a
.ends
