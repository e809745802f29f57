PAWL output noise and transfer to the last rectifier, both ranges
* ==============================================================================
* noise_transfer.sp  noise and source transfer of each range
* ==============================================================================

.include spice/pawl_analog.spice

.param rangesel = 0

* KLU gives wrong .noise results, so this deck uses the sparse solver.
.options sparse gminsteps=0 srcsteps=1 itl2=500

* ------------------------------------------------------------------------------
* supply, reference and controls
* ------------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vss    vss    0  0
vvref  vref   0  0.5
ven    en     0  {vdd}
vhold  hold   0  0
vrange range_src 0 {rangesel > 0.5 ? vdd : 0}
rrange range_src range_q 100

* ------------------------------------------------------------------------------
* 200 ohm source and detector
* ------------------------------------------------------------------------------

* The negative side copies the positive one through a noiseless E-source, so
* .noise has one input and the open-circuit differential voltage is 1 V in AC.
vsig   srcp   0  dc 0 ac 0.5
esig   srcn   0  srcp 0 -1
rsrcp  srcp   inp 100
rsrcn  srcn   inn 100
xdut   inp inn vout vref en hold range_q vdd vss pawl_analog
cload  vout 0 1p

.control
set num_threads=1

* ------------------------------------------------------------------------------
* range 0
* ------------------------------------------------------------------------------

op
if v(xdut.xbias.vng) < 0.3
  echo "error: the bias cell is off at the .noise operating point"
  quit 1
end
ac dec 20 10k 3g
let transfer = abs(v(xdut.xcore.stage4_p) - v(xdut.xcore.stage4_n))
wrdata transfer0.txt transfer
ac lin 1 10meg 10meg
let gain10 = abs(v(xdut.xcore.stage4_p) - v(xdut.xcore.stage4_n))
set gain10 = "$&gain10"
noise v(xdut.xcore.stage4_p, xdut.xcore.stage4_n) vsig dec 20 10k 3g
let noise_range0_uv = onoise_total / $gain10 * 1e6
let onoise_range0_uv = onoise_total * 1e6
let gain_range0_10mhz_db = db($gain10)
print noise_range0_uv onoise_range0_uv gain_range0_10mhz_db
echo "onoise_total_v = $&onoise_total" > noise0.txt
echo "gain_10mhz = $gain10"           >> noise0.txt

* ------------------------------------------------------------------------------
* range 1
* ------------------------------------------------------------------------------

alterparam rangesel = 1
reset
op
if v(xdut.xbias.vng) < 0.3
  echo "error: the bias cell is off at the .noise operating point"
  quit 1
end
ac dec 20 10k 3g
let transfer = abs(v(xdut.xcore.stage4_p) - v(xdut.xcore.stage4_n))
wrdata transfer1.txt transfer
ac lin 1 10meg 10meg
let gain10 = abs(v(xdut.xcore.stage4_p) - v(xdut.xcore.stage4_n))
set gain10 = "$&gain10"
noise v(xdut.xcore.stage4_p, xdut.xcore.stage4_n) vsig dec 20 10k 3g
let noise_range1_uv = onoise_total / $gain10 * 1e6
let onoise_range1_uv = onoise_total * 1e6
let gain_range1_10mhz_db = db($gain10)
print noise_range1_uv onoise_range1_uv gain_range1_10mhz_db
echo "onoise_total_v = $&onoise_total" > noise1.txt
echo "gain_10mhz = $gain10"           >> noise1.txt
.endc
.end
