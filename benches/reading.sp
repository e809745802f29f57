PAWL reading against the datasheet line, supply and temperature pairs
* ==============================================================================
* reading.sp  three levels a range at five supply and temperature points
* ==============================================================================

.include spice/pawl_analog.spice

* ------------------------------------------------------------------------------
* level plan
* ------------------------------------------------------------------------------

* Three levels a range, each held for one dwell from the enabled state. Each
* dwell is a whole number of IF periods, so every level change falls on a zero
* crossing. The source levels below are set from the control section, with the
* input noise added in power.
.param freq     = 10e6
.param dwell    = 0.8u
.param rangesel = 0
.param bottom   = -60
.param middle   = -40
.param top      = -20

* ------------------------------------------------------------------------------
* supply, reference and controls
* ------------------------------------------------------------------------------

* Every run starts from the enabled operating point with HOLD released, as
* after VALID. A start from power-down would add 1.6 us to each 2.4 us run.
vdd    vdd       0  {vdd}
vss    vss       0  0
vvref  vref_src  0  0.5
rvref  vref_src  vref 1k
ven    en_src    0  {vdd}
ren    en_src    en 100
vhold  hold_src  0  0
rhold  hold_src  hold 100
vrange range_src 0  {rangesel > 0.5 ? vdd : 0}
rrange range_src range_q 100

* circuit temperature, read back at each operating point
btemp  temper_probe 0 V = temper

* ------------------------------------------------------------------------------
* three-level source, detector and load
* ------------------------------------------------------------------------------

.subckt pawl_reading_source outp outn params: bottom=-60 middle=-40 top=-20 dwell=0.8u freq=10e6
bsrcp srcp 0 V = 0.5*sqrt(2)*pow(10, (time < dwell ? bottom : (time < 2*dwell ? middle : top))/20)
+                * sin(2*pi*freq*time)
bsrcn srcn 0 V = -v(srcp)
rsrcp srcp outp 100
rsrcn srcn outn 100
.ends pawl_reading_source

* The noiseless E-sources put the AC input of .noise in series with the level
* source, with the open-circuit differential voltage at 1 V.
xsrc   level_p level_n pawl_reading_source bottom={bottom} middle={middle} top={top}
+      dwell={dwell} freq={freq}
vac    ac_in   0   dc 0 ac 0.5
eacp   level_p inp ac_in 0 -1
eacn   level_n inn ac_in 0 1
xdut   inp inn vout vref en hold range_q vdd vss pawl_analog
cload  vout 0 1p

.control
set num_threads=1

* ------------------------------------------------------------------------------
* signal levels
* ------------------------------------------------------------------------------

* dBV rms of the open-circuit differential voltage. They were set once from
* the conformance runs of the CI run of commit c964cbf at the four corners,
* inside the narrowest window that every corner holds with the noise counted
* (range 0 from -56 to -2 dBV, range 1 from -76 to -18 dBV). The bottom level
* lies 10 dB over the highest floor of those runs (-63.6 dBV on range 0 at
* ff_85c_1v98, -83.2 dBV on range 1 at ff_85c_1v62), rounded up to a whole dB.
* The middle level is the middle of the window and the top level lies 6 dB
* under its top.
set levels_range0 = ( -53 -29 -8 )
set levels_range1 = ( -73 -47 -24 )

* ------------------------------------------------------------------------------
* supply and temperature points
* ------------------------------------------------------------------------------

* Benches share no results and a corner fixes one supply and one temperature,
* so this deck makes its own pairs at the corner's process. It runs the levels
* at the corner's supply and temperature, at 1.62 V and 1.98 V at the corner's
* temperature, and at -40 C and 85 C at the corner's supply. A point equal to
* the corner's own is not run again, and its files are copies of the first.
option sparse gminsteps=0 srcsteps=1 itl2=500
op
let corner_vdd = v(vdd)
set corner_vdd = "$&corner_vdd"
let corner_temp = v(temper_probe)
set corner_temp = "$&corner_temp"
destroy all

set supplies     = ( $corner_vdd  1.62         1.98         $corner_vdd  $corner_vdd )
set temperatures = ( $corner_temp $corner_temp $corner_temp -40          85          )
set index = 1

foreach point nominal supply_low supply_high cold hot
  set supply = $supplies[$index]
  set temperature = $temperatures[$index]
  let repeated = ($index gt 1) & ($supply eq $corner_vdd) & ($temperature eq $corner_temp)

  if repeated
    shell cp nominal_schedule.txt {$point}_schedule.txt
    shell cp nominal_range0.txt {$point}_range0.txt
    shell cp nominal_range1.txt {$point}_range1.txt
  else
    alterparam vdd = $supply

* ------------------------------------------------------------------------------
* equivalent input noise of each range
* ------------------------------------------------------------------------------

* .noise at the last rectifier over the 10 MHz gain, with the sparse solver
* because KLU gives wrong .noise results, and the operating point from
* adaptive source stepping as in the conformance deck. A reset restores the
* header's options and temperature, so each run sets them again.
    foreach range 0 1
      alterparam rangesel = $range
      reset
      option temp = $temperature
      option sparse gminsteps=0 srcsteps=1 itl2=500
      op
      if v(xdut.xbias.vng) < 0.3
        echo "error: the bias cell is off at the .noise operating point"
        quit 1
      end
      let vng = v(xdut.xbias.vng)
      set vng_{$range} = "$&vng"
      let supply_ma = -i(vdd) * 1e3
      set supply_ma_{$range} = "$&supply_ma"
      let temper_read = v(temper_probe)
      set temper_read = "$&temper_read"
      ac lin 1 10meg 10meg
      let gain10 = abs(v(xdut.xcore.stage4_p) - v(xdut.xcore.stage4_n))
      set gain10 = "$&gain10"
      noise v(xdut.xcore.stage4_p, xdut.xcore.stage4_n) vac dec 20 10k 3g
      let floor = onoise_total / $gain10
      set noise_{$range} = "$&floor"
      destroy all
    end

* ------------------------------------------------------------------------------
* noiseless level runs
* ------------------------------------------------------------------------------

* Transient simulation has no device noise, so each level is driven at the
* power sum of signal and input noise, 10 log(S + N^2), and the noiseless
* output then equals the mean reading with the noise.
    foreach range 0 1
      if $range = 0
        set levels = ( $levels_range0 )
        set noise = $noise_0
      else
        set levels = ( $levels_range1 )
        set noise = $noise_1
      end
      let driven = 10*log10(10^($levels[1]/10) + $noise^2)
      set driven_bottom = "$&driven"
      let driven = 10*log10(10^($levels[2]/10) + $noise^2)
      set driven_middle = "$&driven"
      let driven = 10*log10(10^($levels[3]/10) + $noise^2)
      set driven_top = "$&driven"
      set driven_{$range} = "$driven_bottom,$driven_middle,$driven_top"
      destroy all

      alterparam rangesel = $range
      alterparam bottom = $driven_bottom
      alterparam middle = $driven_middle
      alterparam top = $driven_top
      reset
      option temp = $temperature
      option klu gminsteps=0 srcsteps=1 itl2=500
      save v(vout) v(xdut.xbias.vng)
      tran 2n 2.4u 0 2n
      let vng_start = v(xdut.xbias.vng)[0]
      if vng_start < 0.3
        echo "error: the bias cell is off at the start of the level run"
        quit 1
      end
      wrdata {$point}_range{$range}.txt v(vout)
      destroy all
    end

* ------------------------------------------------------------------------------
* schedule of the point
* ------------------------------------------------------------------------------

    echo "vdd_v = $supply"                                  > {$point}_schedule.txt
    echo "temp_c = $temperature"                           >> {$point}_schedule.txt
    echo "temper_c = $temper_read"                         >> {$point}_schedule.txt
    echo "frequency_hz = 10e6"                             >> {$point}_schedule.txt
    echo "start_s = 0"                                     >> {$point}_schedule.txt
    echo "dwell_s = 0.8e-6"                                >> {$point}_schedule.txt
    echo "settle_s = 0.4e-6"                               >> {$point}_schedule.txt
    echo "levels_range0_dbv = $levels_range0[1],$levels_range0[2],$levels_range0[3]" >> {$point}_schedule.txt
    echo "levels_range1_dbv = $levels_range1[1],$levels_range1[2],$levels_range1[3]" >> {$point}_schedule.txt
    echo "driven_range0_dbv = $driven_0"                   >> {$point}_schedule.txt
    echo "driven_range1_dbv = $driven_1"                   >> {$point}_schedule.txt
    echo "noise_range0_v = $noise_0"                       >> {$point}_schedule.txt
    echo "noise_range1_v = $noise_1"                       >> {$point}_schedule.txt
    echo "bias_vng_v = $vng_0"                             >> {$point}_schedule.txt
    echo "supply_ma = $supply_ma_0"                        >> {$point}_schedule.txt
  end

  let next = $index + 1
  set index = "$&next"
  destroy all
end
.endc
.end
