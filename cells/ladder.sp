.subckt ladder VREFP VREFN PD T1 T2 T3 T4 T5 T6 T7 VDD VSS

* power-down switches
* about 30 ohm each at ss_cold, so a 5 ohm difference between them moves a tap by 0.3 mV
xinvpd pdb PD VDD VSS sg13g2_inv_4
xswp VREFP PD top VDD sg13_lv_pmos w=160u l=0.13u ng=32
xswn bottom pdb VREFN VSS sg13_lv_nmos w=100u l=0.13u ng=20

* segments of two 520 ohm units, 60 uA at 0.5 V
* units sit in one row in the order 8 7 6 5 4 3 2 1 1 2 3 4 5 6 7 8, so every segment has its centroid in the middle
xr8a top r8 VSS rppd w=2u l=3.7u b=0
xr8b r8 T7 VSS rppd w=2u l=3.7u b=0
xr7a T7 r7 VSS rppd w=2u l=3.7u b=0
xr7b r7 T6 VSS rppd w=2u l=3.7u b=0
xr6a T6 r6 VSS rppd w=2u l=3.7u b=0
xr6b r6 T5 VSS rppd w=2u l=3.7u b=0
xr5a T5 r5 VSS rppd w=2u l=3.7u b=0
xr5b r5 T4 VSS rppd w=2u l=3.7u b=0
xr4a T4 r4 VSS rppd w=2u l=3.7u b=0
xr4b r4 T3 VSS rppd w=2u l=3.7u b=0
xr3a T3 r3 VSS rppd w=2u l=3.7u b=0
xr3b r3 T2 VSS rppd w=2u l=3.7u b=0
xr2a T2 r2 VSS rppd w=2u l=3.7u b=0
xr2b r2 T1 VSS rppd w=2u l=3.7u b=0
xr1a T1 r1 VSS rppd w=2u l=3.7u b=0
xr1b r1 bottom VSS rppd w=2u l=3.7u b=0

* tap decoupling, 0.5 pF each
* absorbs comparator kickback, about 1 ns with the 2 kohm of a middle tap
xc1 T1 VSS cap_cmim w=18u l=18u
xc2 T2 VSS cap_cmim w=18u l=18u
xc3 T3 VSS cap_cmim w=18u l=18u
xc4 T4 VSS cap_cmim w=18u l=18u
xc5 T5 VSS cap_cmim w=18u l=18u
xc6 T6 VSS cap_cmim w=18u l=18u
xc7 T7 VSS cap_cmim w=18u l=18u

.ends ladder
