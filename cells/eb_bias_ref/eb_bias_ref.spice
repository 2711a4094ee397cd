* eb_bias_ref: current-mode bandgap (pnpMPA dVbe/R1 core plus Veb/R2 copy), so I = Vref / Rbias with Rbias in rppd like the termination
*
* The CTAT share is a second loop that copies VA onto R2, not an R2 across each
* emitter as in the Banba form. With R2 across the emitters, the amplifier inputs
* are equal while the pnpMPAs are still off, so a ramp can leave that core at about
* 6 uA. The loops below have no state between zero and the working point.
* Both amplifiers have NMOS inputs at the emitter, because at 1.08 V and -40 C
* VA is about 0.82 V, which leaves about 0.26 V for the PMOS above it.

.subckt eb_bias_ref IOUT0 IOUT1 IOUT2 IOUT3 VDD VSS

* PTAT core mirror
XP1 A VG VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XP2 B VG VDD VDD sg13_lv_pmos w=4u l=1u ng=1

* emitters, one unit at A and eight at E
XQ1 VSS VSS A pnpMPA a=10p p=14u
XQ2 VSS VSS E pnpMPA a=10p p=14u
XQ3 VSS VSS E pnpMPA a=10p p=14u
XQ4 VSS VSS E pnpMPA a=10p p=14u
XQ5 VSS VSS E pnpMPA a=10p p=14u
XQ6 VSS VSS E pnpMPA a=10p p=14u
XQ7 VSS VSS E pnpMPA a=10p p=14u
XQ8 VSS VSS E pnpMPA a=10p p=14u
XQ9 VSS VSS E pnpMPA a=10p p=14u

* R1, three units
XR1 B R1A VSS rppd w=0.5u l=17.25u b=0
XR2 R1A R1B VSS rppd w=0.5u l=17.25u b=0
XR3 R1B E VSS rppd w=0.5u l=17.25u b=0

* PTAT amplifier, diode load on the B side
XP5 D1 D1 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XP6 VG D1 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XN1 VG A T1 VSS sg13_lv_nmos w=4u l=1u ng=1
XN2 D1 B T1 VSS sg13_lv_nmos w=4u l=1u ng=1
XN3 T1 NB VSS VSS sg13_lv_nmos w=4u l=2u ng=1

* amplifier bias from the PTAT core
XP3 NB VG VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XN4 NB NB VSS VSS sg13_lv_nmos w=4u l=2u ng=1

* CTAT branch, VA across R2
XP4 C VC VDD VDD sg13_lv_pmos w=20u l=1u ng=5
XR4 C R2A VSS rppd w=0.5u l=17.25u b=0
XR5 R2A R2B VSS rppd w=0.5u l=17.25u b=0
XR6 R2B R2C VSS rppd w=0.5u l=17.25u b=0
XR7 R2C R2D VSS rppd w=0.5u l=17.25u b=0
XR8 R2D R2E VSS rppd w=0.5u l=17.25u b=0
XR9 R2E R2F VSS rppd w=0.5u l=17.25u b=0
XR10 R2F R2G VSS rppd w=0.5u l=17.25u b=0
XR11 R2G VSS VSS rppd w=0.5u l=17.25u b=0

* CTAT amplifier, diode load on the C side
XP7 D2 D2 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XP8 VC D2 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XN5 VC A T2 VSS sg13_lv_nmos w=4u l=1u ng=1
XN6 D2 C T2 VSS sg13_lv_nmos w=4u l=1u ng=1
XN7 T2 NB VSS VSS sg13_lv_nmos w=4u l=2u ng=1

* outputs, eleven PTAT and thirteen CTAT fingers each
XP10 IOUT0 VG VDD VDD sg13_lv_pmos w=44u l=1u ng=11
XP11 IOUT0 VC VDD VDD sg13_lv_pmos w=52u l=1u ng=13
XP12 IOUT1 VG VDD VDD sg13_lv_pmos w=44u l=1u ng=11
XP13 IOUT1 VC VDD VDD sg13_lv_pmos w=52u l=1u ng=13
XP14 IOUT2 VG VDD VDD sg13_lv_pmos w=44u l=1u ng=11
XP15 IOUT2 VC VDD VDD sg13_lv_pmos w=52u l=1u ng=13
XP16 IOUT3 VG VDD VDD sg13_lv_pmos w=44u l=1u ng=11
XP17 IOUT3 VC VDD VDD sg13_lv_pmos w=52u l=1u ng=13

* start-up
* XS3 pulls VG low while XS1 holds Y up, until the core's copy in XS2 outweighs XS1.
XS1 Y VSS VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
XS2 Y NB VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XS3 VG Y VSS VSS sg13_lv_nmos w=1u l=1u ng=1

.ends eb_bias_ref
