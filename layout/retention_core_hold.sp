BARIL retention core hold: VVSS against code 13 with no load and with the fast-corner array leakage
.include ../spice/baril_retention_core.spice

* Code 13 is the code searched for the macro at typical and fast. The load is the regulator bench's
* 1.9 uA, the largest array leakage over codes, stepped on at tload.
.param tload=20u tstop=30u tedge=1n iload=1.9u
.csparam tload={tload} tstop={tstop}

* supplies
vvddarray vddarray 0 {vdd}
vvladder vladder 0 {vladder}
vvio vio 0 {vdd}

* retention controls and trim code 13 through kit buffers
vreg_src reg_src 0 {vdd}
vfoot_src foot_src 0 0
vtrim0_src trim0_src 0 {vdd}
vtrim1_src trim1_src 0 0
vtrim2_src trim2_src 0 {vdd}
vtrim3_src trim3_src 0 {vdd}
xbuf_reg reg_en reg_src vio 0 sg13g2_buf_1
xbuf_foot foot_en foot_src vio 0 sg13g2_buf_1
xbuf_trim0 trim0 trim0_src vio 0 sg13g2_buf_1
xbuf_trim1 trim1 trim1_src vio 0 sg13g2_buf_1
xbuf_trim2 trim2 trim2_src vio 0 sg13g2_buf_1
xbuf_trim3 trim3 trim3_src vio 0 sg13g2_buf_1

xcore vladder trim0 trim1 trim2 trim3 reg_en foot_en vvss vddarray 0 baril_retention_core

* array stand-in: its leakage, and its 0.36 pF of rail capacitance from the stability bench
iload 0 vvss pwl(0 0 {tload} 0 {tload+tedge} {iload})
xcrail vvss 0 cap_cmim w=15.4u l=15.4u

.tran 10n {tstop} 0 1u

.control
save v(vvss)
run

* VVSS just before the load step and at the end
let target = 0.04 * 13
let vvss_none = -1
let vvss_load = -1
let t_none = tload - 10e-9
let t_load = tstop - 10e-9
meas tran vvss_none find v(vvss) at=$&t_none
meas tran vvss_load find v(vvss) at=$&t_load
if vvss_none = -1 or vvss_load = -1
  echo a sample was not found so no figures are printed
else
  let error_none = (vvss_none - target) * 1e3
  let error_load = (vvss_load - target) * 1e3
  echo VVSS error $&error_none mV unloaded and $&error_load mV loaded
  let error_worst = abs(error_none)
  if abs(error_load) gt error_worst
    let error_worst = abs(error_load)
  end
  echo vvss_error_mv = $&error_worst
end
.endc
.end
