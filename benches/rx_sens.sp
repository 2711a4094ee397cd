* rx_sens: eb_rx_cmp reproduces the pattern at 1 Gb/s with |Vid| = 20 mV

.param vcm = 0.6
.param vid = 0.02

* one 32-bit pattern after 8 lead-in bits
.param ui = 1n
.param start1 = {8 * ui}
.param finish = {start1 + 32 * ui}
.csparam ui = {ui}
.csparam start1 = {start1}
.csparam vid = {vid}

Xdut INP INN Y IBIAS VDDRX VSS eb_rx_cmp
Xterm INP INN CT VDD VSS eb_rterm_s

* Y load, a flop input and a short route
CY Y VSS 5f

* bias reference, spare outputs into diode loads
Xbias IBIAS IOUT1 IOUT2 IOUT3 VDD VSS eb_bias_ref
XLOAD1 IOUT1 IOUT1 VSS VSS sg13_lv_nmos w=2e-6 l=1e-6 ng=1
XLOAD2 IOUT2 IOUT2 VSS VSS sg13_lv_nmos w=2e-6 l=1e-6 ng=1
XLOAD3 IOUT3 IOUT3 VSS VSS sg13_lv_nmos w=2e-6 l=1e-6 ng=1

* pattern position in bits, then the data with ramps of 0.05 bit
* Runs of one to four equal bits: 1 0 11 00 111 000 1111 0000 1 00 1 000 11 0 1 0
* The lead-in plays the last 8 bits, so the pattern starts from its own history.
BPOS POS 0 V = pwl(time, 0,-8, {start1},0, {finish},32)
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

.tran 10p {finish + 1n} 0 10p

.control
run
linearize v(VDD) v(DATA) v(INP) v(INN) v(Y)
let step = 10p
let supply = v(VDD)[0]
let vin = v(INP) - v(INN)
let vy = v(Y) - supply / 2

* mean delay from each input crossing to the Y crossing after it
* An edge whose Y never crosses within the bit counts as a whole bit late.
let delay = 0
let edges = 0
let k = 0
while k lt 32
  let edge = start1 + k * ui
  let now = floor((edge + 0.5 * ui) / step + 0.5)
  let before = floor((edge - 0.5 * ui) / step + 0.5)
  if (v(DATA)[now] - 0.5) * (v(DATA)[before] - 0.5) lt 0
    let i = floor(edge / step)
    let last = i + floor(ui / step)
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
    let late = ui
    if tout ge 0
      let late = tout - tin
    end
    let delay = delay + late
    let edges = edges + 1
  end
  let k = k + 1
end
let delay = delay / edges

* read Y at each bit centre plus the mean delay, within 10% of its rail
let errors = 0
let k = 0
while k lt 32
  let centre = start1 + (k + 0.5) * ui
  let source = floor(centre / step + 0.5)
  let sample = floor((centre + delay) / step + 0.5)
  if v(DATA)[source] gt 0.5
    if v(Y)[sample] lt 0.9 * supply
      let errors = errors + 1
    end
  else
    if v(Y)[sample] gt 0.1 * supply
      let errors = errors + 1
    end
  end
  let k = k + 1
end
let amplitude = 1e3 * vid
echo $&amplitude mV: $&errors wrong bits, mean delay $&delay s

* a pattern with a wrong bit reports 1000 mV, above any limit
let sens_mv = 1000
if errors eq 0
  let sens_mv = amplitude
end
print sens_mv
.endc

.end
