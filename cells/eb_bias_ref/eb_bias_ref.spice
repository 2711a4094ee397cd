* eb_bias_ref: 50 uA bias reference with start-up and four outputs
*
* The core is a beta multiplier with a Vgs/R branch (XR3) across its diode-connected XN1.
* The multiplier's resistor is rppd in series with rsil, whose steeper temperature coefficient
* offsets the fall of mobility, so the current holds from tt to ss.
* XR3 keeps the zero-current state stable, so the core needs XS1 to start.

.subckt eb_bias_ref IOUT0 IOUT1 IOUT2 IOUT3 VDD VSS

* core mirror
XP1 VP VP VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5
XP2 VN VP VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5

* multiplier pair
XN1 VN VN VSS VSS sg13_lv_nmos w=6u l=1u ng=1
XN2 VP VN S VSS sg13_lv_nmos w=24u l=1u ng=4

* multiplier resistor, rppd then rsil
XR1 S M VSS rppd w=0.5u l=2.78u b=0
XR2 M VSS VSS rsil w=0.5u l=30u b=0

* Vgs/R branch
XR3 VN VSS VSS rhigh w=0.5u l=20u b=0

* outputs
XP3 IOUT0 VP VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5
XP4 IOUT1 VP VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5
XP5 IOUT2 VP VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5
XP6 IOUT3 VP VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5

* start-up
* XS1 conducts while VP - VN is above its threshold, which holds only while the core is off.
XS1 VDD VP VN VSS sg13_lv_nmos w=1u l=1u ng=1

.ends eb_bias_ref
