* rx_dc: input offset of eb_rx_cmp, the Vid at which Y rises through VDD/2 in DC sweeps

.param vcm = 0.6

Xdut INP INN Y IBIAS VDDRX VSS eb_rx_cmp
Xterm INP INN CT VDD VSS eb_rterm_s

* Y load, a flop input and a short route
CY Y VSS 5f

* bias reference, spare outputs into diode loads
Xbias IBIAS IOUT1 IOUT2 IOUT3 VDD VSS eb_bias_ref
XLOAD1 IOUT1 IOUT1 VSS VSS sg13_lv_nmos w=2e-6 l=1e-6 ng=1
XLOAD2 IOUT2 IOUT2 VSS VSS sg13_lv_nmos w=2e-6 l=1e-6 ng=1
XLOAD3 IOUT3 IOUT3 VSS VSS sg13_lv_nmos w=2e-6 l=1e-6 ng=1

* 100 ohm differential source around vcm
* VDRIVE is half the open-circuit difference, which puts close to VDRIVE across the termination.
VCM CM VSS {vcm}
VDRIVE DRIVE VSS 0
EP SP CM DRIVE VSS 1
EN SN CM DRIVE VSS -1
RP SP INP 50
RN SN INN 50

* supplies, the receiver on a separate source
VDD VDD 0 {vdd}
VSS VSS 0 0
VDDRX VDDRX 0 {vdd}

.control
* coarse sweep over the whole range
dc VDRIVE -100m 100m 1m
let half = v(VDD)[0] / 2
let vid = v(INP) - v(INN)
meas dc coarse find v(DRIVE) when v(Y)=$&half rise=1

* fine sweep around the coarse crossing
let low = coarse - 2m
let high = coarse + 2m
dc VDRIVE $&low $&high 20u
let half = v(VDD)[0] / 2
let vid = v(INP) - v(INN)
meas dc offset find vid when v(Y)=$&half rise=1
let offset_mv = 1e3 * offset
print offset_mv
.endc

.end
