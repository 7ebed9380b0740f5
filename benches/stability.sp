BARIL stability: follower loop broken at FB, every code, array load from none to the fast-corner leakage
.include ../spice/baril_array.spice
.include array_checkerboard.inc

.param t0=0 t1=0 t2=0 t3=0
.param iextra=0
.param vguess=0

* supplies
vvdd vdd 0 {vdd}
vvddarray vddarray 0 {vdd}
vvladder vladder 0 {vladder}
vvio vio 0 {vdd}

* retention: REG_EN high, FOOT_EN low
vreg_src reg_src 0 {vdd}
vfoot_src foot_src 0 0
xbuf_reg reg_en reg_src vio 0 sg13g2_buf_1
xbuf_foot foot_en foot_src vio 0 sg13g2_buf_1

* trim code
vtrim0_src trim0_src 0 {t0*vdd}
vtrim1_src trim1_src 0 {t1*vdd}
vtrim2_src trim2_src 0 {t2*vdd}
vtrim3_src trim3_src 0 {t3*vdd}
xbuf_trim0 trim0 trim0_src vio 0 sg13g2_buf_1
xbuf_trim1 trim1 trim1_src vio 0 sg13g2_buf_1
xbuf_trim2 trim2 trim2_src vio 0 sg13g2_buf_1
xbuf_trim3 trim3 trim3_src vio 0 sg13g2_buf_1

* the retention core's blocks, with the follower's FB brought out
* VREF sits outside the loop, so the core's hold and ramp network is left out here.
xladder vladder trim0 trim1 trim2 trim3 vref vddarray 0 baril_ladder
xvreg vref fb vvss reg_en vddarray 0 baril_vreg
xfooter vload foot_en vddarray 0 baril_footer

* loop break: closed for DC through 1 GH, opened for AC and driven through 1 F
lbreak vvss fb 1e9
cinject fb inject 1
vinject inject 0 dc 0 ac 1

* load side of VVSS, with a 0 V sense source for the load current and the AC capacitance
vsense vvss vload 0
iextra vddarray vload {iextra}
xarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddarray vload 0 baril_array
.nodeset v(vvss)={vguess} v(fb)={vguess}

.control
* Persistent figures are kept in shell variables, since every analysis opens its own plot.
* full load: fast-corner array leakage into VVSS at code 0, measured with this array
set full_load = 1.0e-6
set pm_worst = 1000
set pm_code = -1
set cap_pf = 0
set bad = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4) % 2
  let b3 = floor($code / 8) % 2
  let vg = $code * 0.04
  alterparam t0 = $&b0
  alterparam t1 = $&b1
  alterparam t2 = $&b2
  alterparam t3 = $&b3
  alterparam vguess = $&vg
  alterparam iextra = 0
  reset
  op
  * load current the follower sinks with no extra load; the opposite extra source nulls it
  let follower0 = 0 - i(vsense)
  set follower0 = "$&follower0"
  * loads: none, full, then net follower current 0, -5, +5, -20 and +20 nA
  foreach load 0 1 2 3 4 5 6
    if $load = 0
      let il = 0
    end
    if $load = 1
      let il = $full_load
    end
    if $load = 2
      let il = 0 - ($follower0)
    end
    if $load = 3
      let il = 0 - ($follower0) - 5e-9
    end
    if $load = 4
      let il = 0 - ($follower0) + 5e-9
    end
    if $load = 5
      let il = 0 - ($follower0) - 20e-9
    end
    if $load = 6
      let il = 0 - ($follower0) + 20e-9
    end
    set il = "$&il"
    alterparam iextra = $il
    reset
    ac dec 20 100 100meg
    let loop = -v(vvss) / v(fb)
    let loop_mag = mag(loop)
    let loop_phase = 180 / pi * cph(loop)
    let f_unity = -1
    meas ac f_unity when loop_mag=1 fall=1
    if f_unity > 0
      meas ac phase_unity find loop_phase at=$&f_unity
      let pm = 180 + phase_unity
    else
      let pm = -1000
      set bad = 1
    end
    if $load = 0
      let load_imag = imag(i(vsense))
      meas ac c_meas find load_imag at=1e5
      let c_here = abs(c_meas) / (2 * pi * 1e5) * 1e12
      let c_old = $cap_pf
      if c_here > c_old
        set cap_pf = "$&c_here"
      end
    end
    echo code $code load $il A unity $&f_unity Hz pm $&pm deg
    let pm_old = $pm_worst
    if pm < pm_old
      set pm_worst = "$&pm"
      set pm_code = $code
    end
  end
end
if $bad = 1
  echo a loop had no unity-gain crossing
  set pm_worst = -1000
end
echo pm_deg = $pm_worst
echo pm_code = $pm_code
echo vvss_cap_pf = $cap_pf
.endc
.end
