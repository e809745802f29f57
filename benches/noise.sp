PAWL equivalent input noise and gain of both ranges
* ==============================================================================
* noise.sp  input-referred noise and gain of each range
* ==============================================================================

.include spice/pawl_analog.spice

.param rangesel = 0

* KLU gives wrong .noise results, so this deck uses the sparse solver.
* Newton from the zero start fails here, and gmin stepping stalls where the
* constant-gm cell turns on, so the operating point comes from adaptive source
* stepping. A step count above 1 selects the fixed-step method, which fails at
* ss, and some mismatch samples need several hundred iterations a step there.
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
ac lin 3 2meg 20meg
let gain = abs(v(xdut.xcore.stage4_p) - v(xdut.xcore.stage4_n))
let gain_range0_2mhz_db  = db(gain[0])
let gain_range0_20mhz_db = db(gain[2])
print gain_range0_2mhz_db gain_range0_20mhz_db
ac lin 1 10meg 10meg
let gain10 = abs(v(xdut.xcore.stage4_p) - v(xdut.xcore.stage4_n))
let gain_range0_10mhz_db = db(gain10)
print gain_range0_10mhz_db
* gain to each rectifier input, for the detector model
let stage0_range0_db = db(v(xdut.xcore.stage0_p) - v(xdut.xcore.stage0_n))
let stage1_range0_db = db(v(xdut.xcore.stage1_p) - v(xdut.xcore.stage1_n))
let stage2_range0_db = db(v(xdut.xcore.stage2_p) - v(xdut.xcore.stage2_n))
let stage3_range0_db = db(v(xdut.xcore.stage3_p) - v(xdut.xcore.stage3_n))
let stage4_range0_db = db(v(xdut.xcore.stage4_p) - v(xdut.xcore.stage4_n))
print stage0_range0_db stage1_range0_db stage2_range0_db stage3_range0_db stage4_range0_db
set gain10 = "$&gain10"
noise v(xdut.xcore.stage4_p, xdut.xcore.stage4_n) vsig dec 20 10k 3g 1
let floor = onoise_total / $gain10
let noise_range0_uv = floor * 1e6
let floor_range0_dbv = db(floor)
print noise_range0_uv floor_range0_dbv
print all > noise_devices0.txt
setplot previous
let density = onoise_spectrum / $gain10
wrdata noise_density0.txt density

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
ac lin 3 2meg 20meg
let gain = abs(v(xdut.xcore.stage4_p) - v(xdut.xcore.stage4_n))
let gain_range1_2mhz_db  = db(gain[0])
let gain_range1_20mhz_db = db(gain[2])
print gain_range1_2mhz_db gain_range1_20mhz_db
ac lin 1 10meg 10meg
let gain10 = abs(v(xdut.xcore.stage4_p) - v(xdut.xcore.stage4_n))
let gain_range1_10mhz_db = db(gain10)
print gain_range1_10mhz_db
* gain to each rectifier input, for the detector model
let stage0_range1_db = db(v(xdut.xcore.stage0_p) - v(xdut.xcore.stage0_n))
let stage1_range1_db = db(v(xdut.xcore.stage1_p) - v(xdut.xcore.stage1_n))
let stage2_range1_db = db(v(xdut.xcore.stage2_p) - v(xdut.xcore.stage2_n))
let stage3_range1_db = db(v(xdut.xcore.stage3_p) - v(xdut.xcore.stage3_n))
let stage4_range1_db = db(v(xdut.xcore.stage4_p) - v(xdut.xcore.stage4_n))
print stage0_range1_db stage1_range1_db stage2_range1_db stage3_range1_db stage4_range1_db
set gain10 = "$&gain10"
noise v(xdut.xcore.stage4_p, xdut.xcore.stage4_n) vsig dec 20 10k 3g 1
let floor = onoise_total / $gain10
let noise_range1_uv = floor * 1e6
let floor_range1_dbv = db(floor)
print noise_range1_uv floor_range1_dbv
print all > noise_devices1.txt
setplot previous
let density = onoise_spectrum / $gain10
wrdata noise_density1.txt density
.endc
.end
