BARIL stability: follower loop broken at FB, every code, array load from none to the fast-corner leakage
.include ../spice/baril_array.spice
.include array_checkerboard.inc

.param t0=0 t1=0 t2=0 t3=0
.param iextra=0
.param vguess=0
.param ns_a1=0.84 ns_b1=0.35 ns_ba=0.096 ns_bd=0.91 ns_bn=0.17 ns_gn=0.51 ns_gp=0.90 ns_m1=0.32 ns_m2=0.85 ns_nb1=0.10
.param ns_nb2=0.10 ns_nk=1.2 ns_nt=0 ns_s=1.2 ns_tn=0.057 ns_tp=0.28 ns_vcn=0.21 ns_vfn=0.68 ns_vfp=0.48 ns_vsw=0.32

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

* starting point of the operating point
* Direct Newton needs the stimulus buffers, every node of the follower and the low storage
* node of every cell started near their solution. Left at 0 V, the low
* nodes make ngspice fall back to gmin stepping, which drops the checkerboard and leaves
* every cell metastable.
.nodeset v(trim0)={t0*vdd} v(trim1)={t1*vdd} v(trim2)={t2*vdd} v(trim3)={t3*vdd}
.nodeset v(reg_en)={vdd} v(foot_en)=0 v(vvss)={vguess} v(fb)={vguess} v(vload)={vguess}
.nodeset v(xvreg.en)={vdd} v(xvreg.enb)=0 v(xvreg.a1)={ns_a1} v(xvreg.b1)={ns_b1} v(xvreg.ba)={ns_ba}
.nodeset v(xvreg.bd)={ns_bd} v(xvreg.bn)={ns_bn} v(xvreg.gn)={ns_gn} v(xvreg.gp)={ns_gp} v(xvreg.m1)={ns_m1}
.nodeset v(xvreg.m2)={ns_m2} v(xvreg.nb1)={ns_nb1} v(xvreg.nb2)={ns_nb2} v(xvreg.nk)={ns_nk} v(xvreg.nt)={ns_nt}
.nodeset v(xvreg.s)={ns_s} v(xvreg.tn)={ns_tn} v(xvreg.tp)={ns_tp} v(xvreg.vcn)={ns_vcn} v(xvreg.vfn)={ns_vfn}
.nodeset v(xvreg.vfp)={ns_vfp} v(xvreg.vsw)={ns_vsw}
.nodeset v(xarray.xc0_0.q)={vguess} v(xarray.xc0_1.qb)={vguess} v(xarray.xc0_2.q)={vguess} v(xarray.xc0_3.qb)={vguess} v(xarray.xc0_4.q)={vguess} v(xarray.xc0_5.qb)={vguess} v(xarray.xc0_6.q)={vguess} v(xarray.xc0_7.qb)={vguess}
.nodeset v(xarray.xc0_8.q)={vguess} v(xarray.xc0_9.qb)={vguess} v(xarray.xc0_10.q)={vguess} v(xarray.xc0_11.qb)={vguess} v(xarray.xc0_12.q)={vguess} v(xarray.xc0_13.qb)={vguess} v(xarray.xc0_14.q)={vguess} v(xarray.xc0_15.qb)={vguess}
.nodeset v(xarray.xc1_0.qb)={vguess} v(xarray.xc1_1.q)={vguess} v(xarray.xc1_2.qb)={vguess} v(xarray.xc1_3.q)={vguess} v(xarray.xc1_4.qb)={vguess} v(xarray.xc1_5.q)={vguess} v(xarray.xc1_6.qb)={vguess} v(xarray.xc1_7.q)={vguess}
.nodeset v(xarray.xc1_8.qb)={vguess} v(xarray.xc1_9.q)={vguess} v(xarray.xc1_10.qb)={vguess} v(xarray.xc1_11.q)={vguess} v(xarray.xc1_12.qb)={vguess} v(xarray.xc1_13.q)={vguess} v(xarray.xc1_14.qb)={vguess} v(xarray.xc1_15.q)={vguess}
.nodeset v(xarray.xc2_0.q)={vguess} v(xarray.xc2_1.qb)={vguess} v(xarray.xc2_2.q)={vguess} v(xarray.xc2_3.qb)={vguess} v(xarray.xc2_4.q)={vguess} v(xarray.xc2_5.qb)={vguess} v(xarray.xc2_6.q)={vguess} v(xarray.xc2_7.qb)={vguess}
.nodeset v(xarray.xc2_8.q)={vguess} v(xarray.xc2_9.qb)={vguess} v(xarray.xc2_10.q)={vguess} v(xarray.xc2_11.qb)={vguess} v(xarray.xc2_12.q)={vguess} v(xarray.xc2_13.qb)={vguess} v(xarray.xc2_14.q)={vguess} v(xarray.xc2_15.qb)={vguess}
.nodeset v(xarray.xc3_0.qb)={vguess} v(xarray.xc3_1.q)={vguess} v(xarray.xc3_2.qb)={vguess} v(xarray.xc3_3.q)={vguess} v(xarray.xc3_4.qb)={vguess} v(xarray.xc3_5.q)={vguess} v(xarray.xc3_6.qb)={vguess} v(xarray.xc3_7.q)={vguess}
.nodeset v(xarray.xc3_8.qb)={vguess} v(xarray.xc3_9.q)={vguess} v(xarray.xc3_10.qb)={vguess} v(xarray.xc3_11.q)={vguess} v(xarray.xc3_12.qb)={vguess} v(xarray.xc3_13.q)={vguess} v(xarray.xc3_14.qb)={vguess} v(xarray.xc3_15.q)={vguess}
.nodeset v(xarray.xc4_0.q)={vguess} v(xarray.xc4_1.qb)={vguess} v(xarray.xc4_2.q)={vguess} v(xarray.xc4_3.qb)={vguess} v(xarray.xc4_4.q)={vguess} v(xarray.xc4_5.qb)={vguess} v(xarray.xc4_6.q)={vguess} v(xarray.xc4_7.qb)={vguess}
.nodeset v(xarray.xc4_8.q)={vguess} v(xarray.xc4_9.qb)={vguess} v(xarray.xc4_10.q)={vguess} v(xarray.xc4_11.qb)={vguess} v(xarray.xc4_12.q)={vguess} v(xarray.xc4_13.qb)={vguess} v(xarray.xc4_14.q)={vguess} v(xarray.xc4_15.qb)={vguess}
.nodeset v(xarray.xc5_0.qb)={vguess} v(xarray.xc5_1.q)={vguess} v(xarray.xc5_2.qb)={vguess} v(xarray.xc5_3.q)={vguess} v(xarray.xc5_4.qb)={vguess} v(xarray.xc5_5.q)={vguess} v(xarray.xc5_6.qb)={vguess} v(xarray.xc5_7.q)={vguess}
.nodeset v(xarray.xc5_8.qb)={vguess} v(xarray.xc5_9.q)={vguess} v(xarray.xc5_10.qb)={vguess} v(xarray.xc5_11.q)={vguess} v(xarray.xc5_12.qb)={vguess} v(xarray.xc5_13.q)={vguess} v(xarray.xc5_14.qb)={vguess} v(xarray.xc5_15.q)={vguess}
.nodeset v(xarray.xc6_0.q)={vguess} v(xarray.xc6_1.qb)={vguess} v(xarray.xc6_2.q)={vguess} v(xarray.xc6_3.qb)={vguess} v(xarray.xc6_4.q)={vguess} v(xarray.xc6_5.qb)={vguess} v(xarray.xc6_6.q)={vguess} v(xarray.xc6_7.qb)={vguess}
.nodeset v(xarray.xc6_8.q)={vguess} v(xarray.xc6_9.qb)={vguess} v(xarray.xc6_10.q)={vguess} v(xarray.xc6_11.qb)={vguess} v(xarray.xc6_12.q)={vguess} v(xarray.xc6_13.qb)={vguess} v(xarray.xc6_14.q)={vguess} v(xarray.xc6_15.qb)={vguess}
.nodeset v(xarray.xc7_0.qb)={vguess} v(xarray.xc7_1.q)={vguess} v(xarray.xc7_2.qb)={vguess} v(xarray.xc7_3.q)={vguess} v(xarray.xc7_4.qb)={vguess} v(xarray.xc7_5.q)={vguess} v(xarray.xc7_6.qb)={vguess} v(xarray.xc7_7.q)={vguess}
.nodeset v(xarray.xc7_8.qb)={vguess} v(xarray.xc7_9.q)={vguess} v(xarray.xc7_10.qb)={vguess} v(xarray.xc7_11.q)={vguess} v(xarray.xc7_12.qb)={vguess} v(xarray.xc7_13.q)={vguess} v(xarray.xc7_14.qb)={vguess} v(xarray.xc7_15.q)={vguess}
.nodeset v(xarray.xc8_0.q)={vguess} v(xarray.xc8_1.qb)={vguess} v(xarray.xc8_2.q)={vguess} v(xarray.xc8_3.qb)={vguess} v(xarray.xc8_4.q)={vguess} v(xarray.xc8_5.qb)={vguess} v(xarray.xc8_6.q)={vguess} v(xarray.xc8_7.qb)={vguess}
.nodeset v(xarray.xc8_8.q)={vguess} v(xarray.xc8_9.qb)={vguess} v(xarray.xc8_10.q)={vguess} v(xarray.xc8_11.qb)={vguess} v(xarray.xc8_12.q)={vguess} v(xarray.xc8_13.qb)={vguess} v(xarray.xc8_14.q)={vguess} v(xarray.xc8_15.qb)={vguess}
.nodeset v(xarray.xc9_0.qb)={vguess} v(xarray.xc9_1.q)={vguess} v(xarray.xc9_2.qb)={vguess} v(xarray.xc9_3.q)={vguess} v(xarray.xc9_4.qb)={vguess} v(xarray.xc9_5.q)={vguess} v(xarray.xc9_6.qb)={vguess} v(xarray.xc9_7.q)={vguess}
.nodeset v(xarray.xc9_8.qb)={vguess} v(xarray.xc9_9.q)={vguess} v(xarray.xc9_10.qb)={vguess} v(xarray.xc9_11.q)={vguess} v(xarray.xc9_12.qb)={vguess} v(xarray.xc9_13.q)={vguess} v(xarray.xc9_14.qb)={vguess} v(xarray.xc9_15.q)={vguess}
.nodeset v(xarray.xc10_0.q)={vguess} v(xarray.xc10_1.qb)={vguess} v(xarray.xc10_2.q)={vguess} v(xarray.xc10_3.qb)={vguess} v(xarray.xc10_4.q)={vguess} v(xarray.xc10_5.qb)={vguess} v(xarray.xc10_6.q)={vguess} v(xarray.xc10_7.qb)={vguess}
.nodeset v(xarray.xc10_8.q)={vguess} v(xarray.xc10_9.qb)={vguess} v(xarray.xc10_10.q)={vguess} v(xarray.xc10_11.qb)={vguess} v(xarray.xc10_12.q)={vguess} v(xarray.xc10_13.qb)={vguess} v(xarray.xc10_14.q)={vguess} v(xarray.xc10_15.qb)={vguess}
.nodeset v(xarray.xc11_0.qb)={vguess} v(xarray.xc11_1.q)={vguess} v(xarray.xc11_2.qb)={vguess} v(xarray.xc11_3.q)={vguess} v(xarray.xc11_4.qb)={vguess} v(xarray.xc11_5.q)={vguess} v(xarray.xc11_6.qb)={vguess} v(xarray.xc11_7.q)={vguess}
.nodeset v(xarray.xc11_8.qb)={vguess} v(xarray.xc11_9.q)={vguess} v(xarray.xc11_10.qb)={vguess} v(xarray.xc11_11.q)={vguess} v(xarray.xc11_12.qb)={vguess} v(xarray.xc11_13.q)={vguess} v(xarray.xc11_14.qb)={vguess} v(xarray.xc11_15.q)={vguess}
.nodeset v(xarray.xc12_0.q)={vguess} v(xarray.xc12_1.qb)={vguess} v(xarray.xc12_2.q)={vguess} v(xarray.xc12_3.qb)={vguess} v(xarray.xc12_4.q)={vguess} v(xarray.xc12_5.qb)={vguess} v(xarray.xc12_6.q)={vguess} v(xarray.xc12_7.qb)={vguess}
.nodeset v(xarray.xc12_8.q)={vguess} v(xarray.xc12_9.qb)={vguess} v(xarray.xc12_10.q)={vguess} v(xarray.xc12_11.qb)={vguess} v(xarray.xc12_12.q)={vguess} v(xarray.xc12_13.qb)={vguess} v(xarray.xc12_14.q)={vguess} v(xarray.xc12_15.qb)={vguess}
.nodeset v(xarray.xc13_0.qb)={vguess} v(xarray.xc13_1.q)={vguess} v(xarray.xc13_2.qb)={vguess} v(xarray.xc13_3.q)={vguess} v(xarray.xc13_4.qb)={vguess} v(xarray.xc13_5.q)={vguess} v(xarray.xc13_6.qb)={vguess} v(xarray.xc13_7.q)={vguess}
.nodeset v(xarray.xc13_8.qb)={vguess} v(xarray.xc13_9.q)={vguess} v(xarray.xc13_10.qb)={vguess} v(xarray.xc13_11.q)={vguess} v(xarray.xc13_12.qb)={vguess} v(xarray.xc13_13.q)={vguess} v(xarray.xc13_14.qb)={vguess} v(xarray.xc13_15.q)={vguess}
.nodeset v(xarray.xc14_0.q)={vguess} v(xarray.xc14_1.qb)={vguess} v(xarray.xc14_2.q)={vguess} v(xarray.xc14_3.qb)={vguess} v(xarray.xc14_4.q)={vguess} v(xarray.xc14_5.qb)={vguess} v(xarray.xc14_6.q)={vguess} v(xarray.xc14_7.qb)={vguess}
.nodeset v(xarray.xc14_8.q)={vguess} v(xarray.xc14_9.qb)={vguess} v(xarray.xc14_10.q)={vguess} v(xarray.xc14_11.qb)={vguess} v(xarray.xc14_12.q)={vguess} v(xarray.xc14_13.qb)={vguess} v(xarray.xc14_14.q)={vguess} v(xarray.xc14_15.qb)={vguess}
.nodeset v(xarray.xc15_0.qb)={vguess} v(xarray.xc15_1.q)={vguess} v(xarray.xc15_2.qb)={vguess} v(xarray.xc15_3.q)={vguess} v(xarray.xc15_4.qb)={vguess} v(xarray.xc15_5.q)={vguess} v(xarray.xc15_6.qb)={vguess} v(xarray.xc15_7.q)={vguess}
.nodeset v(xarray.xc15_8.qb)={vguess} v(xarray.xc15_9.q)={vguess} v(xarray.xc15_10.qb)={vguess} v(xarray.xc15_11.q)={vguess} v(xarray.xc15_12.qb)={vguess} v(xarray.xc15_13.q)={vguess} v(xarray.xc15_14.qb)={vguess} v(xarray.xc15_15.q)={vguess}
.control
* Figures that outlive one analysis are shell variables, since every analysis opens its own plot.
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

  * full load: fast-corner array leakage, 1.91 uA at code 0 falling to 0.61 uA at code 13
  let full = 1.91e-6 * exp(-$code / 13 * ln(1.91 / 0.61))
  set full = "$&full"

  * operating point at no extra load, checked for held cells and VVSS near its level
  * When a guess is poor ngspice falls back to gmin stepping. The follower is still solved
  * there, so its nodes seed a second try. Every later point of this code starts from the
  * same guess, and only the load source is altered.
  alterparam iextra = 0
  set held = 0
  foreach try 1 2
    if $held = 0
      reset
      op
      let split = abs(v(xarray.xc0_0.q) - v(xarray.xc0_0.qb))
      let split = min(split, abs(v(xarray.xc7_8.q) - v(xarray.xc7_8.qb)))
      let split = min(split, abs(v(xarray.xc15_15.q) - v(xarray.xc15_15.qb)))
      let split = min(split, abs(v(xarray.xc10_3.q) - v(xarray.xc10_3.qb)))
      let level_err = abs(v(vvss) - $code * 0.04)
      if split > 0.3
        if level_err < 0.05
          set held = 1
        end
      end
      foreach node a1 b1 ba bd bn gn gp m1 m2 nb1 nb2 nk nt s tn tp vcn vfn vfp vsw
        let guess = v(xvreg.$node)
        alterparam ns_$node = $&guess
      end
    end
  end
  if $held = 0
    echo code $code: operating point lost the cells or the level
    set bad = 1
  end
  let follower0 = i(vsense)
  set follower0 = "$&follower0"

  * loads: none, full, net follower current 0, and at codes 7 and 13 10 nA either side
  set loads = ( 0 1 2 )
  if $code = 7
    set loads = ( 0 1 2 3 4 )
  end
  if $code = 13
    set loads = ( 0 1 2 3 4 )
  end
  foreach load $loads
    if $load = 0
      let il = 0
    end
    if $load = 1
      let il = $full
    end
    if $load = 2
      let il = $follower0
    end
    if $load = 3
      let il = $follower0 - 10e-9
    end
    if $load = 4
      let il = $follower0 + 10e-9
    end
    set il = "$&il"
    alter iextra dc = $il

    ac dec 8 10k 10meg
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
  echo a point had no unity-gain crossing or lost its operating point
  set pm_worst = -1000
end
echo pm_deg = $pm_worst
echo pm_code = $pm_code
echo vvss_cap_pf = $cap_pf
.endc
.end
