* bias_pvt: output currents and start-up of eb_bias_ref after a 10 us supply ramp

Xdut IOUT0 IOUT1 IOUT2 IOUT3 VDD VSS eb_bias_ref

* supply ramps up from 0 V, with no nodeset and no initial condition
VDD VDD 0 PWL(0 0 10u {vdd})
VSS VSS 0 0

* each output into a diode-connected NMOS like a block's IBIAS device
VM0 IOUT0 L0 0
VM1 IOUT1 L1 0
VM2 IOUT2 L2 0
VM3 IOUT3 L3 0
XL0 L0 L0 VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XL1 L1 L1 VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XL2 L2 L2 VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XL3 L3 L3 VSS VSS sg13_lv_nmos w=2u l=1u ng=1

.control
* ramp in 10 us and read 10 us after the end
tran 10n 20u 0 10n
meas tran out0 find i(vm0) at=20u
meas tran out1 find i(vm1) at=20u
meas tran out2 find i(vm2) at=20u
meas tran out3 find i(vm3) at=20u
meas tran supply find i(vdd) at=20u

* find the last time any output was outside 40 uA to 60 uA, counted from the start of the ramp
let outside = i(vm0) lt 40u or i(vm0) gt 60u or i(vm1) lt 40u or i(vm1) gt 60u or i(vm2) lt 40u or i(vm2) gt 60u or i(vm3) lt 40u or i(vm3) gt 60u
let start_us = 1e6 * vecmax(time * outside)
print start_us

* print the figures
let iref_ua = 1e6 * out0
print iref_ua
let iref_ua = 1e6 * out1
print iref_ua
let iref_ua = 1e6 * out2
print iref_ua
let iref_ua = 1e6 * out3
print iref_ua
let ok = out0 ge 40u and out0 le 60u and out1 ge 40u and out1 le 60u and out2 ge 40u and out2 le 60u and out3 ge 40u and out3 le 60u
let start_ok = ok
print start_ok
let idd_ua = -1e6 * supply
print idd_ua
.endc

.end
