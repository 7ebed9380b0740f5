BARIL stability: follower loop broken at FB, every code, array load from none to the fast-corner leakage
.include ../spice/baril_array.spice
.include array_checkerboard_op.inc

* settling transient: code steps with and without the full load, as in the regulator bench
* The unloaded part lasts 4 us. At slow the follower was still 16 to 22 mV short of VREF 2 us after the full
* load came off, and Newton could not start from there.
.param tlead=12u tcode=4u tload=2u tedge=1n
.param tstep={tcode+tload}
.csparam tlead={tlead} tcode={tcode} tload={tload} tstep={tstep}
.func full(code) {1.91e-6*exp(-code/13*ln(1.91/0.61))}

* operating-point settings, set from the transient before every operating point
.param t0=0 t1=0 t2=0 t3=0
.param iextra=0
.param ns_low=0 ns_high=1.2 ns_vvss=0 ns_vref=0
.param ns_a1=0 ns_b1=0 ns_ba=0 ns_bd=0 ns_bn=0 ns_bx=0 ns_en=0 ns_enb=0 ns_gn=0 ns_gp=0 ns_m1=0 ns_m2=0
.param ns_nb1=0 ns_nb2=0 ns_nk=0 ns_s=0 ns_tb=0 ns_tp=0 ns_tx=0 ns_vcn=0 ns_vfn=0 ns_vfp=0
.param ns_vsw=0 ns_xnc1_1=0 ns_xnc1_2=0 ns_xnc1_3=0 ns_xnc1_4=0 ns_xnc1_5=0 ns_xnc1_6=0 ns_xnc1_7=0 ns_xnc1_8=0
.param ns_xnc1_9=0 ns_xnc1_10=0 ns_xnc1_11=0 ns_xnc2_1=0 ns_xnc2_2=0 ns_xnc2_3=0 ns_xnc2_4=0 ns_xnc2_5=0
.param ns_xnc2_6=0 ns_xnc2_7=0 ns_xnc2_8=0 ns_xnc2_9=0 ns_xnc2_10=0 ns_xnc2_11=0 ns_hc=0 ns_holdb=0

* A lone rhigh makes ngspice fall back to gmin stepping, which drops the cells. Weak-inversion
* nodes need more than the default 100 Newton steps from the transient's guesses. KLU takes about
* 40 % off every point.
.options rshunt=1e15 itl1=1000 klu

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

* trim code: a DC level for the operating points in series with the transient's steps
vtrim0_src trim0_src trim0_step {t0*vdd}
vtrim1_src trim1_src trim1_step {t1*vdd}
vtrim2_src trim2_src trim2_step {t2*vdd}
vtrim3_src trim3_src trim3_step {t3*vdd}
vtrim0_step trim0_step 0 pwl(0 0 {tlead+tstep} 0 {tlead+tstep+tedge} {vdd} {tlead+2*tstep} {vdd}
+ {tlead+2*tstep+tedge} 0 {tlead+3*tstep} 0 {tlead+3*tstep+tedge} {vdd} {tlead+4*tstep} {vdd}
+ {tlead+4*tstep+tedge} 0 {tlead+5*tstep} 0 {tlead+5*tstep+tedge} {vdd} {tlead+6*tstep} {vdd}
+ {tlead+6*tstep+tedge} 0 {tlead+7*tstep} 0 {tlead+7*tstep+tedge} {vdd} {tlead+8*tstep} {vdd}
+ {tlead+8*tstep+tedge} 0 {tlead+9*tstep} 0 {tlead+9*tstep+tedge} {vdd} {tlead+10*tstep} {vdd}
+ {tlead+10*tstep+tedge} 0 {tlead+11*tstep} 0 {tlead+11*tstep+tedge} {vdd} {tlead+12*tstep} {vdd}
+ {tlead+12*tstep+tedge} 0 {tlead+13*tstep} 0 {tlead+13*tstep+tedge} {vdd} {tlead+14*tstep} {vdd}
+ {tlead+14*tstep+tedge} 0 {tlead+15*tstep} 0 {tlead+15*tstep+tedge} {vdd})
vtrim1_step trim1_step 0 pwl(0 0 {tlead+2*tstep} 0 {tlead+2*tstep+tedge} {vdd} {tlead+4*tstep} {vdd}
+ {tlead+4*tstep+tedge} 0 {tlead+6*tstep} 0 {tlead+6*tstep+tedge} {vdd} {tlead+8*tstep} {vdd}
+ {tlead+8*tstep+tedge} 0 {tlead+10*tstep} 0 {tlead+10*tstep+tedge} {vdd} {tlead+12*tstep} {vdd}
+ {tlead+12*tstep+tedge} 0 {tlead+14*tstep} 0 {tlead+14*tstep+tedge} {vdd})
vtrim2_step trim2_step 0 pwl(0 0 {tlead+4*tstep} 0 {tlead+4*tstep+tedge} {vdd} {tlead+8*tstep} {vdd}
+ {tlead+8*tstep+tedge} 0 {tlead+12*tstep} 0 {tlead+12*tstep+tedge} {vdd})
vtrim3_step trim3_step 0 pwl(0 0 {tlead+8*tstep} 0 {tlead+8*tstep+tedge} {vdd})
xbuf_trim0 trim0 trim0_src vio 0 sg13g2_buf_1
xbuf_trim1 trim1 trim1_src vio 0 sg13g2_buf_1
xbuf_trim2 trim2 trim2_src vio 0 sg13g2_buf_1
xbuf_trim3 trim3 trim3_src vio 0 sg13g2_buf_1

* the retention core's blocks, with the follower's FB brought out
* VREF sits outside the loop, so the core's hold and ramp network is left out here.
xladder vladder trim0 trim1 trim2 trim3 foot_en vref vddarray 0 baril_ladder
xvreg vref fb vvss reg_en 0 vddarray 0 baril_vreg
xfooter vload foot_en vddarray 0 baril_footer

* loop break: closed for DC through 1 GH, opened for AC and driven through 1 F
* The transient shrinks both, so that the loop is closed there.
lbreak vvss fb 1e9
cinject fb inject 1
vinject inject 0 dc 0 ac 1

* load side of VVSS, with a 0 V sense source for the load current and the AC capacitance
vsense vvss vload 0
iextra vddarray vload {iextra}
itran vddarray vload pwl(0 0
+ {tlead+tcode} 0 {tlead+tcode+tedge} {full(0)} {tlead+1*tstep-tedge} {full(0)} {tlead+1*tstep} 0
+ {tlead+1*tstep+tcode} 0 {tlead+1*tstep+tcode+tedge} {full(1)} {tlead+2*tstep-tedge} {full(1)} {tlead+2*tstep} 0
+ {tlead+2*tstep+tcode} 0 {tlead+2*tstep+tcode+tedge} {full(2)} {tlead+3*tstep-tedge} {full(2)} {tlead+3*tstep} 0
+ {tlead+3*tstep+tcode} 0 {tlead+3*tstep+tcode+tedge} {full(3)} {tlead+4*tstep-tedge} {full(3)} {tlead+4*tstep} 0
+ {tlead+4*tstep+tcode} 0 {tlead+4*tstep+tcode+tedge} {full(4)} {tlead+5*tstep-tedge} {full(4)} {tlead+5*tstep} 0
+ {tlead+5*tstep+tcode} 0 {tlead+5*tstep+tcode+tedge} {full(5)} {tlead+6*tstep-tedge} {full(5)} {tlead+6*tstep} 0
+ {tlead+6*tstep+tcode} 0 {tlead+6*tstep+tcode+tedge} {full(6)} {tlead+7*tstep-tedge} {full(6)} {tlead+7*tstep} 0
+ {tlead+7*tstep+tcode} 0 {tlead+7*tstep+tcode+tedge} {full(7)} {tlead+8*tstep-tedge} {full(7)} {tlead+8*tstep} 0
+ {tlead+8*tstep+tcode} 0 {tlead+8*tstep+tcode+tedge} {full(8)} {tlead+9*tstep-tedge} {full(8)} {tlead+9*tstep} 0
+ {tlead+9*tstep+tcode} 0 {tlead+9*tstep+tcode+tedge} {full(9)} {tlead+10*tstep-tedge} {full(9)} {tlead+10*tstep} 0
+ {tlead+10*tstep+tcode} 0 {tlead+10*tstep+tcode+tedge} {full(10)} {tlead+11*tstep-tedge} {full(10)} {tlead+11*tstep} 0
+ {tlead+11*tstep+tcode} 0 {tlead+11*tstep+tcode+tedge} {full(11)} {tlead+12*tstep-tedge} {full(11)} {tlead+12*tstep} 0
+ {tlead+12*tstep+tcode} 0 {tlead+12*tstep+tcode+tedge} {full(12)} {tlead+13*tstep-tedge} {full(12)} {tlead+13*tstep} 0
+ {tlead+13*tstep+tcode} 0 {tlead+13*tstep+tcode+tedge} {full(13)} {tlead+14*tstep-tedge} {full(13)} {tlead+14*tstep} 0
+ {tlead+14*tstep+tcode} 0 {tlead+14*tstep+tcode+tedge} {full(14)} {tlead+15*tstep-tedge} {full(14)} {tlead+15*tstep} 0
+ {tlead+15*tstep+tcode} 0 {tlead+15*tstep+tcode+tedge} {full(15)} {tlead+16*tstep-tedge} {full(15)} {tlead+16*tstep} 0)
xarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddarray vload 0 baril_array

* operating-point guesses
* The NMOS tail (TN, NT) gets none. Below the tail switch's level the NMOS pair is off and TN keeps
* what the transient left on it, and that guess alone made Newton fail and fall back to gmin stepping.
.nodeset v(trim0)={t0*vdd} v(trim1)={t1*vdd} v(trim2)={t2*vdd} v(trim3)={t3*vdd}
.nodeset v(xbuf_trim0.net1)={(1-t0)*vdd} v(xbuf_trim1.net1)={(1-t1)*vdd} v(xbuf_trim2.net1)={(1-t2)*vdd}
.nodeset v(xbuf_trim3.net1)={(1-t3)*vdd} v(xladder.trim0_b)={(1-t0)*vdd} v(xladder.trim1_b)={(1-t1)*vdd}
.nodeset v(xladder.trim2_b)={(1-t2)*vdd} v(xladder.trim3_b)={(1-t3)*vdd}
.nodeset v(reg_en)={vdd} v(foot_en)=0 v(xbuf_reg.net1)=0 v(xbuf_foot.net1)={vdd}
.nodeset v(xfooter.foot_b)={vdd} v(xfooter.gate)=0
.nodeset v(vvss)={ns_vvss} v(fb)={ns_vvss} v(vload)={ns_vvss} v(vref)={ns_vref}
.nodeset v(xvreg.a1)={ns_a1} v(xvreg.b1)={ns_b1} v(xvreg.ba)={ns_ba} v(xvreg.bd)={ns_bd} v(xvreg.bn)={ns_bn}
.nodeset v(xvreg.bx)={ns_bx} v(xvreg.en)={ns_en} v(xvreg.enb)={ns_enb} v(xvreg.gn)={ns_gn} v(xvreg.gp)={ns_gp}
.nodeset v(xvreg.m1)={ns_m1} v(xvreg.m2)={ns_m2} v(xvreg.nb1)={ns_nb1} v(xvreg.nb2)={ns_nb2} v(xvreg.nk)={ns_nk}
.nodeset v(xvreg.s)={ns_s} v(xvreg.tb)={ns_tb} v(xvreg.tp)={ns_tp}
.nodeset v(xvreg.tx)={ns_tx} v(xvreg.vcn)={ns_vcn} v(xvreg.vfn)={ns_vfn} v(xvreg.vfp)={ns_vfp} v(xvreg.vsw)={ns_vsw}
.nodeset v(xvreg.xnc1_1)={ns_xnc1_1} v(xvreg.xnc1_2)={ns_xnc1_2} v(xvreg.xnc1_3)={ns_xnc1_3} v(xvreg.xnc1_4)={ns_xnc1_4} v(xvreg.xnc1_5)={ns_xnc1_5} v(xvreg.xnc1_6)={ns_xnc1_6}
.nodeset v(xvreg.xnc1_7)={ns_xnc1_7} v(xvreg.xnc1_8)={ns_xnc1_8} v(xvreg.xnc1_9)={ns_xnc1_9} v(xvreg.xnc1_10)={ns_xnc1_10} v(xvreg.xnc1_11)={ns_xnc1_11} v(xvreg.xnc2_1)={ns_xnc2_1}
.nodeset v(xvreg.xnc2_2)={ns_xnc2_2} v(xvreg.xnc2_3)={ns_xnc2_3} v(xvreg.xnc2_4)={ns_xnc2_4} v(xvreg.xnc2_5)={ns_xnc2_5} v(xvreg.xnc2_6)={ns_xnc2_6} v(xvreg.xnc2_7)={ns_xnc2_7}
.nodeset v(xvreg.xnc2_8)={ns_xnc2_8} v(xvreg.xnc2_9)={ns_xnc2_9} v(xvreg.xnc2_10)={ns_xnc2_10} v(xvreg.xnc2_11)={ns_xnc2_11} v(xvreg.hc)={ns_hc} v(xvreg.holdb)={ns_holdb}

.control
* Figures that outlive one analysis are shell variables, since every analysis opens its own plot
* and a vector made in one plot is not seen from another.
set pm_worst = 1000
set pm_code = -1
set pm_load = 0
set pm_cap = 0
set split_worst = 1000
set bad = 0
set below_count = 0
set nodes = ( a1 b1 ba bd bn bx en enb gn gp m1 m2 nb1 nb2 nk s tb tp tx vcn vfn vfp vsw xnc1_1 xnc1_2 xnc1_3 xnc1_4 xnc1_5 xnc1_6 xnc1_7 xnc1_8 xnc1_9 xnc1_10 xnc1_11 xnc2_1 xnc2_2 xnc2_3 xnc2_4 xnc2_5 xnc2_6 xnc2_7 xnc2_8 xnc2_9 xnc2_10 xnc2_11 hc holdb )

* settling transient from the checkerboard, loop closed
reset
alter lbreak = 1e-9
alter cinject = 1e-18
save v(vvss) v(vref) v(xarray.xc0_0.q) v(xarray.xc0_0.qb)
foreach node $nodes
  save v(xvreg.$node)
end
let t_stop = tlead + 16 * tstep
tran 10n $&t_stop 0 1u uic
set settled = $curplot
delete all

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4) % 2
  let b3 = floor($code / 8) % 2
  set bits = ( "$&b0" "$&b1" "$&b2" "$&b3" )
  let full_now = 1.91e-6 * exp(-$code / 13 * ln(1.91 / 0.61))
  set full_now = "$&full_now"

  * loads: 0 none, 1 the zero net load (set from the first point), 2 the full load
  foreach load 0 1 2
    set unsettled = 0
    * The zero net load keeps the unloaded point's guesses and needs no reset.
    if $load = 1
      set il = $follower0
      alter iextra dc = $il
    else
      * guesses from the transient's end of the unloaded or loaded part of this code
      setplot $settled
      let t_sample = tlead + $code * tstep + tcode - 10e-9
      if $load = 2
        let t_sample = tlead + ($code + 1) * tstep - 10e-9
      end
      let guess_vvss = -99
      let guess_vref = -99
      let guess_low = -99
      let guess_high = -99
      meas tran guess_vvss find v(vvss) at=$&t_sample
      meas tran guess_vref find v(vref) at=$&t_sample
      meas tran guess_low find v(xarray.xc0_0.q) at=$&t_sample
      meas tran guess_high find v(xarray.xc0_0.qb) at=$&t_sample
      * A follower still recovering from the last load step when the unloaded sample is taken gives guesses
      * that Newton cannot use, and the failed point costs minutes of gmin stepping (slow, code 13, VVSS
      * 16 mV short of VREF 2 us after the step). Such a point is found from the loaded sample below.
      if $load = 0
        let lag = abs(guess_vvss - guess_vref)
        if lag > 0.01
          set unsettled = 1
        end
      end
      foreach node vvss vref low high
        let here = guess_$node
        if here = -99
          echo code $code: no transient sample of $node
          set bad = 1
        end
        alterparam ns_$node = $&here
      end
      foreach node $nodes
        let here = -99
        meas tran here find v(xvreg.$node) at=$&t_sample
        if here = -99
          echo code $code: no transient sample of $node
          set bad = 1
        end
        alterparam ns_$node = $&here
      end
      alterparam t0 = $bits[1]
      alterparam t1 = $bits[2]
      alterparam t2 = $bits[3]
      alterparam t3 = $bits[4]
      let il = 0
      if $load = 2
        let il = $full_now
      end
      set il = "$&il"
      alterparam iextra = $il
      reset
    end

    * operating point, with every cell checked (split_min is the array's smallest split)
    if $unsettled = 1
      let split_ratio = 0
      set split_ratio = 0
    else
      op
      let split_least = v(split_min)
      let cell_supply = v(vddarray) - v(vvss)
      let split_ratio = split_least / cell_supply
      set split_ratio = "$&split_ratio"
    end
    if split_ratio < 0.5
      * unloaded point from the loaded sample, with the load lowered in steps
      if $load = 0
        echo code $code load 0: VVSS not settled or cells lost at the unloaded sample, so the load is lowered in steps
        setplot $settled
        let t_sample = tlead + ($code + 1) * tstep - 10e-9
        let guess_vvss = -99
        let guess_vref = -99
        let guess_low = -99
        let guess_high = -99
        meas tran guess_vvss find v(vvss) at=$&t_sample
        meas tran guess_vref find v(vref) at=$&t_sample
        meas tran guess_low find v(xarray.xc0_0.q) at=$&t_sample
        meas tran guess_high find v(xarray.xc0_0.qb) at=$&t_sample
        foreach node vvss vref low high
          let here = guess_$node
          if here = -99
            echo code $code: no transient sample of $node
            set bad = 1
          end
          alterparam ns_$node = $&here
        end
        foreach node $nodes
          let here = -99
          meas tran here find v(xvreg.$node) at=$&t_sample
          if here = -99
            echo code $code: no transient sample of $node
            set bad = 1
          end
          alterparam ns_$node = $&here
        end
        alterparam iextra = $full_now
        reset
        op
        destroy
        foreach step 0.75 0.5 0.25 0
          let il_step = $step * $full_now
          set il_step = "$&il_step"
          alter iextra dc = $il_step
          op
          if $step > 0
            destroy
          end
        end
        let split_least = v(split_min)
        let cell_supply = v(vddarray) - v(vvss)
        let split_ratio = split_least / cell_supply
        set split_ratio = "$&split_ratio"
      end
      * At code 0 at slow, Newton failed from the loaded transient's guesses and gmin stepping left every
      * cell split at zero. Such a point is found again from the unloaded point, with the load raised in steps.
      if $load = 2
        echo code $code load 2: cells lost from the transient's guesses, so the load is raised in steps
        setplot $settled
        let t_sample = tlead + $code * tstep + tcode - 10e-9
        let guess_vvss = -99
        let guess_vref = -99
        let guess_low = -99
        let guess_high = -99
        meas tran guess_vvss find v(vvss) at=$&t_sample
        meas tran guess_vref find v(vref) at=$&t_sample
        meas tran guess_low find v(xarray.xc0_0.q) at=$&t_sample
        meas tran guess_high find v(xarray.xc0_0.qb) at=$&t_sample
        foreach node vvss vref low high
          let here = guess_$node
          if here = -99
            echo code $code: no transient sample of $node
            set bad = 1
          end
          alterparam ns_$node = $&here
        end
        foreach node $nodes
          let here = -99
          meas tran here find v(xvreg.$node) at=$&t_sample
          if here = -99
            echo code $code: no transient sample of $node
            set bad = 1
          end
          alterparam ns_$node = $&here
        end
        alterparam iextra = 0
        reset
        op
        destroy
        foreach step 0.25 0.5 0.75 1
          let il_step = $step * $full_now
          set il_step = "$&il_step"
          alter iextra dc = $il_step
          op
          if $step < 1
            destroy
          end
        end
        let split_least = v(split_min)
        let cell_supply = v(vddarray) - v(vvss)
        let split_ratio = split_least / cell_supply
        set split_ratio = "$&split_ratio"
      end
    end
    if split_ratio < 0.5
      echo code $code load $load: a cell holds only $&split_least V of its $&cell_supply V
      set bad = 1
    end
    let split_old = $split_worst
    if split_ratio < split_old
      set split_worst = "$&split_ratio"
    end
    if $load = 0
      let follower0 = i(vsense)
      set follower0 = "$&follower0"
    end

    * loop gain
    * Where VVSS sits at VSS the output NMOS is in deep triode and the loop gain stays below unity at
    * every frequency. Such a point has no margin to judge, and it is counted and printed as such.
    ac dec 5 100 10meg
    let loop = -v(vvss) / v(fb)
    let loop_mag = mag(loop)
    let loop_phase = 180 / pi * cph(loop)
    let gain_peak = vecmax(loop_mag)
    let f_unity = -1
    let pm = -1000
    if gain_peak < 1
      let pm = 1000
      set below = 1
    else
      set below = 0
      meas ac f_unity when loop_mag=1 fall=last
      if f_unity > 0
        let phase_unity = -1000
        meas ac phase_unity find loop_phase at=$&f_unity
        if phase_unity > -1000
          let pm = 180 + phase_unity
        end
      end
    end
    if pm = -1000
      set bad = 1
    end
    let load_y = i(vsense) / v(vvss)
    let load_c = imag(load_y) / (2 * pi * real(frequency))
    let c_meas = 0
    meas ac c_meas find load_c at=1e5
    let c_here = c_meas * 1e12
    if $below = 1
      let count_now = $below_count + 1
      set below_count = "$&count_now"
      echo code $code load $il A: loop gain at most $&gain_peak, below unity everywhere, cap $&c_here pF, cell split $split_ratio of its supply
    else
      echo code $code load $il A: unity $&f_unity Hz, pm $&pm deg, cap $&c_here pF, cell split $split_ratio of its supply
    end
    let pm_old = $pm_worst
    if pm < pm_old
      set pm_worst = "$&pm"
      set pm_code = $code
      let load_ua = $il * 1e6
      set pm_load = "$&load_ua"
      set pm_cap = "$&c_here"
    end
  end
end
if $bad = 1
  echo a point lost a cell, missed a transient sample or had no unity-gain crossing
  set pm_worst = -1000
end
echo pm_deg = $pm_worst
echo pm_code = $pm_code
echo pm_load_ua = $pm_load
echo vvss_cap_pf = $pm_cap
echo cell_split_ratio = $split_worst
echo points_below_unity = $below_count
.endc
.end
