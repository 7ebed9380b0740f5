BARIL regulator: VVSS against its code in retention, every code, bench load from none to the fast-corner leakage, then standby
.include ../spice/baril_retention_core.spice
.include ../spice/baril_array.spice
.include array_checkerboard.inc

* step timing and load
* Code 0 is held for tlead more, because the supplies step at t = 0 under uic and kick VVSS
* up by about 0.4 V, and at code 0 the follower pulls it back only slowly.
.param tlead=12u tcode=5u tload=4u tedge=1n
.param tstep={tcode+tload}
.param iload=1.9u
.param tidle={tlead+16*tstep} tstandby=5u
.csparam tlead={tlead} tcode={tcode} tload={tload} tstep={tstep} tidle={tidle} tstandby={tstandby}

* supplies
vvdd vdd 0 {vdd}
vvddarray vddarray 0 {vdd}
vvddcore vddcore 0 {vdd}
vvladder vladder 0 {vladder}
vvio vio 0 {vdd}

* retention (REG_EN high, FOOT_EN low) from the start, standby after the last code as at a wake
vreg_src reg_src 0 pwl(0 {vdd} {tidle} {vdd} {tidle+tedge} 0)
vfoot_src foot_src 0 pwl(0 0 {tidle} 0 {tidle+tedge} {vdd})
xbuf_reg reg_en reg_src vio 0 sg13g2_buf_1
xbuf_foot foot_en foot_src vio 0 sg13g2_buf_1

* trim code, stepped 0 to 15
vtrim0_src trim0_src 0 pwl(0 0 {tlead+tstep} 0 {tlead+tstep+tedge} {vdd} {tlead+2*tstep} {vdd}
+ {tlead+2*tstep+tedge} 0 {tlead+3*tstep} 0 {tlead+3*tstep+tedge} {vdd} {tlead+4*tstep} {vdd}
+ {tlead+4*tstep+tedge} 0 {tlead+5*tstep} 0 {tlead+5*tstep+tedge} {vdd} {tlead+6*tstep} {vdd}
+ {tlead+6*tstep+tedge} 0 {tlead+7*tstep} 0 {tlead+7*tstep+tedge} {vdd} {tlead+8*tstep} {vdd}
+ {tlead+8*tstep+tedge} 0 {tlead+9*tstep} 0 {tlead+9*tstep+tedge} {vdd} {tlead+10*tstep} {vdd}
+ {tlead+10*tstep+tedge} 0 {tlead+11*tstep} 0 {tlead+11*tstep+tedge} {vdd} {tlead+12*tstep} {vdd}
+ {tlead+12*tstep+tedge} 0 {tlead+13*tstep} 0 {tlead+13*tstep+tedge} {vdd} {tlead+14*tstep} {vdd}
+ {tlead+14*tstep+tedge} 0 {tlead+15*tstep} 0 {tlead+15*tstep+tedge} {vdd})
vtrim1_src trim1_src 0 pwl(0 0 {tlead+2*tstep} 0 {tlead+2*tstep+tedge} {vdd} {tlead+4*tstep} {vdd}
+ {tlead+4*tstep+tedge} 0 {tlead+6*tstep} 0 {tlead+6*tstep+tedge} {vdd} {tlead+8*tstep} {vdd}
+ {tlead+8*tstep+tedge} 0 {tlead+10*tstep} 0 {tlead+10*tstep+tedge} {vdd} {tlead+12*tstep} {vdd}
+ {tlead+12*tstep+tedge} 0 {tlead+14*tstep} 0 {tlead+14*tstep+tedge} {vdd})
vtrim2_src trim2_src 0 pwl(0 0 {tlead+4*tstep} 0 {tlead+4*tstep+tedge} {vdd} {tlead+8*tstep} {vdd}
+ {tlead+8*tstep+tedge} 0 {tlead+12*tstep} 0 {tlead+12*tstep+tedge} {vdd})
vtrim3_src trim3_src 0 pwl(0 0 {tlead+8*tstep} 0 {tlead+8*tstep+tedge} {vdd})
xbuf_trim0 trim0 trim0_src vio 0 sg13g2_buf_1
xbuf_trim1 trim1 trim1_src vio 0 sg13g2_buf_1
xbuf_trim2 trim2 trim2_src vio 0 sg13g2_buf_1
xbuf_trim3 trim3 trim3_src vio 0 sg13g2_buf_1

xcore vladder trim0 trim1 trim2 trim3 reg_en foot_en vvss vddcore 0 baril_retention_core

* bias resistor replica
* The follower's bias is the current through XRB1 and XRB2 in series once the boost is over. The
* replica gives their resistance at the corner and temperature, so the bias reads as V(ba) over it. A
* device probe would not survive extraction, which renames the devices.
vrref rref_top 0 0.1
xrref1 rref_top rref_mid 0 rhigh w=0.5u l=400u b=0
xrref2 rref_mid 0 0 rhigh w=0.5u l=810u b=0

* array in retention: bitlines at VDDARRAY, word lines at VSS
xarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddarray vvss 0 baril_array

* Bench load into VVSS, as the array's own leakage flows, off for the first part of every step and on for
* the rest. 1.9 uA is the fast-corner array leakage at code 0, the largest over codes, and the follower must
* sink it.
iload 0 vvss pwl(0 0 {tlead+tcode} 0 {tlead+tcode+tedge} {iload} {tlead+tstep-tedge} {iload} {tlead+tstep} 0
+ {tlead+tstep+tcode} 0 {tlead+tstep+tcode+tedge} {iload} {tlead+2*tstep-tedge} {iload} {tlead+2*tstep} 0
+ {tlead+2*tstep+tcode} 0 {tlead+2*tstep+tcode+tedge} {iload} {tlead+3*tstep-tedge} {iload} {tlead+3*tstep} 0
+ {tlead+3*tstep+tcode} 0 {tlead+3*tstep+tcode+tedge} {iload} {tlead+4*tstep-tedge} {iload} {tlead+4*tstep} 0
+ {tlead+4*tstep+tcode} 0 {tlead+4*tstep+tcode+tedge} {iload} {tlead+5*tstep-tedge} {iload} {tlead+5*tstep} 0
+ {tlead+5*tstep+tcode} 0 {tlead+5*tstep+tcode+tedge} {iload} {tlead+6*tstep-tedge} {iload} {tlead+6*tstep} 0
+ {tlead+6*tstep+tcode} 0 {tlead+6*tstep+tcode+tedge} {iload} {tlead+7*tstep-tedge} {iload} {tlead+7*tstep} 0
+ {tlead+7*tstep+tcode} 0 {tlead+7*tstep+tcode+tedge} {iload} {tlead+8*tstep-tedge} {iload} {tlead+8*tstep} 0
+ {tlead+8*tstep+tcode} 0 {tlead+8*tstep+tcode+tedge} {iload} {tlead+9*tstep-tedge} {iload} {tlead+9*tstep} 0
+ {tlead+9*tstep+tcode} 0 {tlead+9*tstep+tcode+tedge} {iload} {tlead+10*tstep-tedge} {iload}
+ {tlead+10*tstep} 0 {tlead+10*tstep+tcode} 0 {tlead+10*tstep+tcode+tedge} {iload}
+ {tlead+11*tstep-tedge} {iload} {tlead+11*tstep} 0 {tlead+11*tstep+tcode} 0
+ {tlead+11*tstep+tcode+tedge} {iload} {tlead+12*tstep-tedge} {iload} {tlead+12*tstep} 0
+ {tlead+12*tstep+tcode} 0 {tlead+12*tstep+tcode+tedge} {iload} {tlead+13*tstep-tedge} {iload}
+ {tlead+13*tstep} 0 {tlead+13*tstep+tcode} 0 {tlead+13*tstep+tcode+tedge} {iload}
+ {tlead+14*tstep-tedge} {iload} {tlead+14*tstep} 0 {tlead+14*tstep+tcode} 0
+ {tlead+14*tstep+tcode+tedge} {iload} {tlead+15*tstep-tedge} {iload} {tlead+15*tstep} 0
+ {tlead+15*tstep+tcode} 0 {tlead+15*tstep+tcode+tedge} {iload} {tlead+16*tstep-tedge} {iload}
+ {tlead+16*tstep} 0)

* no operating point
* Every operating point with the follower and the array falls back to gmin stepping and leaves
* the cells metastable, so the run starts from the checkerboard's .ic lines under uic. The
* signoff reltol of 1e-4 is kept, because 1e-3 stops on a too-small timestep in xbuf_reg.
* rshunt as in the startup deck: without it the slow corner at -40 C with the resistor and capacitor
* corners at bcs stopped on a too-small timestep on REG_EN 4.93 us in.
.options rshunt=1e12
.tran 10n {tidle+tstandby} 0 1u uic

.control
save v(vvss) i(vvladder) i(vvddcore) v(xcore.xvreg.ba) i(vrref)
save v(xarray.xc0_0.q) v(xarray.xc0_0.qb) v(xarray.xc5_10.q) v(xarray.xc5_10.qb)
save v(xarray.xc10_5.q) v(xarray.xc10_5.qb) v(xarray.xc15_15.q) v(xarray.xc15_15.qb)
run

* VVSS at the end of each part of every step
* The sample is preset, because a failed meas keeps the value it had.
let error_worst = 0
let missing = 0
let code = 0
while code lt 16
  let t_code = tlead + code * tstep
  let target = 0.04 * code
  let part = 0
  while part lt 2
    let t_sample = t_code + tcode + part * tload - 10e-9
    let vvss_sample = -1
    meas tran vvss_sample find v(vvss) at=$&t_sample
    if vvss_sample = -1
      let missing = 1
    end
    let error_now = (vvss_sample - target) * 1e3
    if abs(error_now) gt error_worst
      let error_worst = abs(error_now)
    end
    if part = 0
      let error_none = error_now
    else
      let error_load = error_now
    end
    let part = part + 1
  end
  echo code $&code: VVSS error $&error_none mV unloaded and $&error_load mV loaded
  let code = code + 1
end

* ladder draw over the last microsecond of code 13
* Samples are averaged, because an avg measure over this window failed at some points.
let t_end = tlead + 14 * tstep - 10e-9
let ladder_sum = 0
let point = 0
while point lt 5
  let t_sample = t_end - point * 0.25e-6
  let ladder_i = 1
  meas tran ladder_i find i(vvladder) at=$&t_sample
  if ladder_i = 1
    let missing = 1
  end
  let ladder_sum = ladder_sum + ladder_i
  let point = point + 1
end
let ladder_ua = -ladder_sum / 5 * 1e6

* ladder draw in standby, over the last microsecond
let t_end = tidle + tstandby - 10e-9
let idle_sum = 0
let point = 0
while point lt 5
  let t_sample = t_end - point * 0.25e-6
  let ladder_i = 1
  meas tran ladder_i find i(vvladder) at=$&t_sample
  if ladder_i = 1
    let missing = 1
  end
  let idle_sum = idle_sum + ladder_i
  let point = point + 1
end
let ladder_idle_ua = -idle_sum / 5 * 1e6

* core supply and bias at code 13 with no bench load, before the load step
let t_quiet = tlead + 13 * tstep + tcode - 10e-9
let core_i = 0
let bias_i = 0
meas tran core_i find i(vvddcore) at=$&t_quiet
let bias_v = 0
let rref_i = 0
meas tran bias_v find v(xcore.xvreg.ba) at=$&t_quiet
meas tran rref_i find i(vrref) at=$&t_quiet
if rref_i lt 0
  let bias_i = bias_v * -rref_i / 0.1
end
let core_ua = -core_i * 1e6
let bias_ua = bias_i * 1e6
if core_ua le 0
  let missing = 1
end
if bias_ua le 0
  let missing = 1
end

* sampled cells must still hold their data
let last = length(v(vvss)) - 1
let split = vector(4)
let split[0] = abs(v(xarray.xc0_0.q)[last] - v(xarray.xc0_0.qb)[last])
let split[1] = abs(v(xarray.xc5_10.q)[last] - v(xarray.xc5_10.qb)[last])
let split[2] = abs(v(xarray.xc10_5.q)[last] - v(xarray.xc10_5.qb)[last])
let split[3] = abs(v(xarray.xc15_15.q)[last] - v(xarray.xc15_15.qb)[last])
let split_end = vecmin(split)
echo smallest cell split $&split_end V at the end

if missing = 1
  echo a sample was not found so no figures are printed
else
  if split_end lt 0.3
    echo sampled cells lost their data so no figures are printed
  else
    echo vvss_error_mv = $&error_worst
    echo ladder_ua = $&ladder_ua
    echo ladder_idle_ua = $&ladder_idle_ua
    echo core_ua = $&core_ua
    echo bias_ua = $&bias_ua
  end
end
.endc
.end
