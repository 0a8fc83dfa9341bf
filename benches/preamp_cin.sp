preamplifier input capacitance seen from the top plate

* Small-signal capacitance into the top input at 1 MHz, with the latch in precharge
* and the trim at 1000, stepped over the top-plate range 0.45 to 1.35 V. The charge
* averages over each half of the range are what the top plate carries while it
* converges on vref from either end. The figures are in fF.

.include $ROOT/circuits/comparator.spice
.options sparse

* SUPPLIES AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdda 0.5
vrefsrc vref 0 {vref}

* LATCH IN PRECHARGE
vclock clk 0 0
vsen sen 0 {vdd}

* TRIM AT 1000
vtrim_high trim_high 0 {vdd}
rtrim3 trim_high trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

vtop top 0 dc {vref} ac 1
xcomp top vref clk sen trim3 trim2 trim1 trim0 dec vdda 0 comparator

.control
let levels = vector(37)*0.025 + 0.45
let c = vector(37)
let i = 0
while i < 37
  let level = levels[i]
  alter vtop dc = $&level
  ac lin 1 1e6 1e6
  let c[i] = -imag(i(vtop))/(2*pi*1e6)*1e15
  destroy ac1
  let i = i + 1
end

* HALF-RANGE AVERAGES, trapezoidal over 25 mV steps
let low = 0
let high = 0
let i = 0
while i < 18
  let low = low + (c[i] + c[i+1])/2
  let high = high + (c[i+18] + c[i+19])/2
  let i = i + 1
end
let cin_low_ff = low/18
let cin_high_ff = high/18
let cin_mid_ff = c[18]
let cin_peak_ff = vecmax(c)
print cin_low_ff cin_high_ff cin_mid_ff cin_peak_ff
.endc

.end
