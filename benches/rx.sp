* rx: eb_rx_cmp data run, delay, highest rate and energy per bit at |Vid| = 100 mV, rate read by ebterm.charz.bits

.param vcm = 0.6
.param vid = 0.1

* bit times, one 32-bit pattern at each rate in turn after 8 lead-in bits
* Rates 0.5, 1, 2, 3, 4, 5 and 6 Gb/s.
.param ui1 = 2n
.param ui2 = 1n
.param ui3 = 0.5n
.param ui4 = {1n / 3}
.param ui5 = 0.25n
.param ui6 = 0.2n
.param ui7 = {1n / 6}
.param start1 = {8 * ui1}
.param start2 = {start1 + 32 * ui1}
.param start3 = {start2 + 32 * ui2}
.param start4 = {start3 + 32 * ui3}
.param start5 = {start4 + 32 * ui4}
.param start6 = {start5 + 32 * ui5}
.param start7 = {start6 + 32 * ui6}
.param finish = {start7 + 32 * ui7}
.csparam ui1 = {ui1}
.csparam ui2 = {ui2}
.csparam ui3 = {ui3}
.csparam ui4 = {ui4}
.csparam ui5 = {ui5}
.csparam ui6 = {ui6}
.csparam ui7 = {ui7}
.csparam start1 = {start1}
.csparam start2 = {start2}
.csparam start3 = {start3}
.csparam start4 = {start4}
.csparam start5 = {start5}
.csparam start6 = {start6}
.csparam start7 = {start7}
.csparam finish = {finish}

Xdut INP INN Y IBIAS VDDRX VSS eb_rx_cmp
Xterm INP INN CT VDD VSS eb_rterm_s

* Y load, a flop input and a short route
CY Y VSS 5f

* bias reference, spare outputs into diode loads
Xbias IOUT0 IOUT1 IOUT2 IOUT3 VDD VSS eb_bias_ref
VBIAS IOUT0 IBIAS 0
XLOAD1 IOUT1 IOUT1 VSS VSS sg13_lv_nmos w=2e-6 l=1e-6 ng=1
XLOAD2 IOUT2 IOUT2 VSS VSS sg13_lv_nmos w=2e-6 l=1e-6 ng=1
XLOAD3 IOUT3 IOUT3 VSS VSS sg13_lv_nmos w=2e-6 l=1e-6 ng=1

* pattern position in bits, then the data with ramps of 0.05 bit
* Runs of one to four equal bits: 1 0 11 00 111 000 1111 0000 1 00 1 000 11 0 1 0
* The lead-in plays the last 8 bits, so the first pattern starts from its own history.
BPOS POS 0 V = pwl(time, 0,-8, {start1},0, {start2},32, {start3},64, {start4},96, {start5},128, {start6},160,
+ {start7},192, {finish},224)
BDATA DATA 0 V = pwl(v(POS) - 32 * floor(v(POS) / 32),
+ 0,0, 0.05,1, 1,1, 1.05,0, 2,0, 2.05,1, 4,1, 4.05,0, 6,0, 6.05,1, 9,1, 9.05,0,
+ 12,0, 12.05,1, 16,1, 16.05,0, 20,0, 20.05,1, 21,1, 21.05,0, 23,0, 23.05,1,
+ 24,1, 24.05,0, 27,0, 27.05,1, 29,1, 29.05,0, 30,0, 30.05,1, 31,1, 31.05,0, 32,0)

* 100 ohm differential source around vcm
* Each side swings by vid, and the termination then sees close to vid.
BSP SP VSS V = {vcm} + {vid} * (2 * v(DATA) - 1)
BSN SN VSS V = {vcm} - {vid} * (2 * v(DATA) - 1)
RP SP INP 50
RN SN INN 50

* supplies, the receiver on a separate source
VDD VDD 0 {vdd}
VSS VSS 0 0
VDDRX VDDRX 0 {vdd}

* four bits of the fastest rate after the last pattern, for the bit checker's latency
.tran 10p {finish + 4 * ui7} 0 10p

.control
run
linearize v(VDD) v(DATA) v(INP) v(INN) v(Y) VDDRX#branch VBIAS#branch
let step = 10p
let supply = v(VDD)[0]
let vin = v(INP) - v(INN)
let vy = v(Y) - supply / 2

* delay of every edge at 1 Gb/s, from the input crossing to the Y crossing after it
* An edge whose Y never crosses within the bit counts as a whole bit late.
let tpd_ps = 0
let k = 0
while k lt 32
  let edge = start2 + k * ui2
  let now = floor((edge + 0.5 * ui2) / step + 0.5)
  let before = floor((edge - 0.5 * ui2) / step + 0.5)
  if (v(DATA)[now] - 0.5) * (v(DATA)[before] - 0.5) lt 0
    let i = floor(edge / step)
    let last = i + floor(ui2 / step)
    let tin = -1
    let tout = -1
    while i lt last
      if tin lt 0
        if vin[i] * vin[i + 1] le 0
          let tin = (i + vin[i] / (vin[i] - vin[i + 1])) * step
        end
      end
      if tin ge 0
        if vy[i] * vy[i + 1] le 0
          let tout = (i + vy[i] / (vy[i] - vy[i + 1])) * step
          break
        end
      end
      let i = i + 1
    end
    let late = ui2
    if tout ge 0
      let late = tout - tin
    end
    if 1e12 * late gt tpd_ps
      let tpd_ps = 1e12 * late
    end
  end
  let k = k + 1
end

* write Y and the segment table for the bit checker, which prints rate_gbps
set wr_singlescale
set wr_vecnames
wrdata rx.data v(Y)
echo "rate_gbps start_s period_s wave" > rx.segments
let starts = vector(7)
let uis = vector(7)
let starts[0] = start1
let starts[1] = start2
let starts[2] = start3
let starts[3] = start4
let starts[4] = start5
let starts[5] = start6
let starts[6] = start7
let uis[0] = ui1
let uis[1] = ui2
let uis[2] = ui3
let uis[3] = ui4
let uis[4] = ui5
let uis[5] = ui6
let uis[6] = ui7
let segment = 0
while segment lt 7
  let rate = 1e-9 / uis[segment]
  let start = starts[segment]
  let ui = uis[segment]
  echo "$&rate $&start $&ui rx.data" >> rx.segments
  let segment = segment + 1
end

* supply current and energy over the 32 bits at 1 Gb/s
let first = floor(start2 / step + 0.5)
let last = floor(start3 / step + 0.5) - 1
let idd_ua = 1e6 * mean(-VDDRX#branch[first, last])
let epb_pj = 1e12 * supply * mean(-VDDRX#branch[first, last]) * ui2
let ibias_ua = 1e6 * mean(VBIAS#branch[first, last])
print tpd_ps idd_ua epb_pj ibias_ua
.endc

.end
