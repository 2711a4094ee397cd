* bias: output currents and start-up of eb_bias_ref in supply-ramp transients

.param tramp=1u

Xdut IOUT0 IOUT1 IOUT2 IOUT3 VDD VSS eb_bias_ref

* supply ramps up from 0 V, with no nodeset and no initial condition
VDD VDD 0 PWL(0 0 {tramp} {vdd})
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
* ramp in 1 us and read 10 us after the end
alterparam tramp=1u
reset
tran 1n 11u 0 1n
meas tran fast0 find i(vm0) at=11u
meas tran fast1 find i(vm1) at=11u
meas tran fast2 find i(vm2) at=11u
meas tran fast3 find i(vm3) at=11u
let ok = fast0 ge 40u and fast0 le 60u and fast1 ge 40u and fast1 le 60u and fast2 ge 40u and fast2 le 60u and fast3 ge 40u and fast3 le 60u
set ok_fast = "$&ok"

* find the last time any output was outside 40 uA to 60 uA
let outside = i(vm0) lt 40u or i(vm0) gt 60u or i(vm1) lt 40u or i(vm1) gt 60u or i(vm2) lt 40u or i(vm2) gt 60u or i(vm3) lt 40u or i(vm3) gt 60u
let settled_fast_us = 1e6 * vecmax(time * outside)
print settled_fast_us

* ramp in 1 ms, with a step bound that suits a millisecond
alterparam tramp=1m
reset
tran 100n 1.01m 0 100n
meas tran slow0 find i(vm0) at=1.01m
meas tran slow1 find i(vm1) at=1.01m
meas tran slow2 find i(vm2) at=1.01m
meas tran slow3 find i(vm3) at=1.01m
meas tran supply find i(vdd) at=1.01m
let ok = slow0 ge 40u and slow0 le 60u and slow1 ge 40u and slow1 le 60u and slow2 ge 40u and slow2 le 60u and slow3 ge 40u and slow3 le 60u
let outside = i(vm0) lt 40u or i(vm0) gt 60u or i(vm1) lt 40u or i(vm1) gt 60u or i(vm2) lt 40u or i(vm2) gt 60u or i(vm3) lt 40u or i(vm3) gt 60u
let settled_slow_us = 1e6 * vecmax(time * outside)
print settled_slow_us

* print the figures
let iref_ua = 1e6 * slow0
print iref_ua
let iref_ua = 1e6 * slow1
print iref_ua
let iref_ua = 1e6 * slow2
print iref_ua
let iref_ua = 1e6 * slow3
print iref_ua
let start_ok = $ok_fast and ok
print start_ok
let idd_ua = -1e6 * supply
print idd_ua
.endc

.end
