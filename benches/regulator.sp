BARIL regulator: VVSS against its code in retention, every code, array load from none to the fast-corner leakage
.include ../spice/baril_retention_core.spice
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

xcore vladder trim0 trim1 trim2 trim3 reg_en foot_en vvss vddarray 0 baril_retention_core

* array in retention, and the extra leakage into VVSS for the rest of the load range
iextra vddarray vvss {iextra}
xarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddarray vvss 0 baril_array
.nodeset v(vvss)={vguess}

.control
* Persistent figures are kept in shell variables, since every analysis opens its own plot.
* full load: fast-corner array leakage into VVSS at code 0, measured with this array
set full_load = 1.0e-6
set error_worst = 0
set ladder_ua = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach load 0 1
    let b0 = $code % 2
    let b1 = floor($code / 2) % 2
    let b2 = floor($code / 4) % 2
    let b3 = floor($code / 8) % 2
    let vg = $code * 0.04
    let il = $load * $full_load
    alterparam t0 = $&b0
    alterparam t1 = $&b1
    alterparam t2 = $&b2
    alterparam t3 = $&b3
    alterparam vguess = $&vg
    alterparam iextra = $&il
    reset
    op
    let error_mv = abs(v(vvss) - $code * 0.04) * 1e3
    echo code $code extra $&il A vvss $&v(vvss) V error $&error_mv mV
    let error_old = $error_worst
    if error_mv > error_old
      set error_worst = "$&error_mv"
    end
    if $code = 13
      let ladder_now = 0 - i(vvladder) * 1e6
      set ladder_ua = "$&ladder_now"
    end
  end
end
echo vvss_error_mv = $error_worst
echo ladder_ua = $ladder_ua
.endc
.end
