BARIL sense amplifier input offset on one bitline pair

* supplies
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}

* column load: 16 cells holding an alternating pattern, word lines off, footer on
XC0 bl blb 0 vdda 0 0 baril_bitcell
XC1 bl blb 0 vdda 0 0 baril_bitcell
XC2 bl blb 0 vdda 0 0 baril_bitcell
XC3 bl blb 0 vdda 0 0 baril_bitcell
XC4 bl blb 0 vdda 0 0 baril_bitcell
XC5 bl blb 0 vdda 0 0 baril_bitcell
XC6 bl blb 0 vdda 0 0 baril_bitcell
XC7 bl blb 0 vdda 0 0 baril_bitcell
XC8 bl blb 0 vdda 0 0 baril_bitcell
XC9 bl blb 0 vdda 0 0 baril_bitcell
XC10 bl blb 0 vdda 0 0 baril_bitcell
XC11 bl blb 0 vdda 0 0 baril_bitcell
XC12 bl blb 0 vdda 0 0 baril_bitcell
XC13 bl blb 0 vdda 0 0 baril_bitcell
XC14 bl blb 0 vdda 0 0 baril_bitcell
XC15 bl blb 0 vdda 0 0 baril_bitcell
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)={vdd} v(xc15.qb)=0

* bitline wire, the same estimate as in spice/baril_array.spice (38.8 um at 0.20 fF/um)
CBL bl 0 7.76f
CBLB blb 0 7.76f

* column circuits, write driver idle
XPRE bl blb pcb vdda baril_precharge
XWD bl blb 0 0 0 vdd 0 baril_write_driver
XSA bl blb sae q vdd 0 baril_sense_amp
* The set-reset latch holds the last read, here a 0, the state in which it also wakes. Left to the
* operating point it sat at its metastable point and skewed the decision by 3 mV at typical.
.ic v(xsa.hold)=0 v(xsa.holdb)={vdd}

* Q load, one standard-cell input and wire
XQL qload q vdd 0 sg13g2_inv_1
CQ q 0 10f

* Precharge stays off and both bitlines start at VDDARRAY, the level at which a read leaves the
* cell's high side. Releasing precharge inside the deck left both bitlines up to 56 mV above
* VDDARRAY at fast when SAE fired.
VPCB pcb_in 0 {vdd}
XBPCB pcb pcb_in vdd 0 sg13g2_buf_2
.ic v(bl)={vdd} v(blb)={vdd}

* Sense enable through a kit buffer loaded like the macro's SAE net: the other 15 amplifiers' SAE
* gates and the wire, about 40 fF
VSAE sae_in 0 PULSE(0 {vdd} 1.0n 50p 50p 10n 20n)
XBSAE sae sae_in vdd 0 sg13g2_buf_4
CSAE sae 0 40f

* Read-like input. One bitline is discharged by a test current while the other floats at
* VDDARRAY, as the cell's high side does in a read. The current stops at 0.84 ns, before SAE
* rises, so that BL and BLB stand still until the decision. Its size and side are set by the
* bisection below and rewritten with alter between runs, which keeps the mismatch draw of the
* sample.
IBL bl 0 PULSE(0 0 0.4n 20p 20p 0.4n 20n)
IBLB blb 0 PULSE(0 0 0.4n 20p 20p 0.4n 20n)

.csparam supply={vdd}

.control
save v(bl) v(blb) v(sae) v(q)
let span = 5e-6
let low = -span
let high = span
let pulse_bl = vector(7)
let pulse_blb = vector(7)
let pulse_bl[2] = 0.4e-9
let pulse_bl[3] = 20e-12
let pulse_bl[4] = 20e-12
let pulse_bl[5] = 0.4e-9
let pulse_bl[6] = 20e-9
let pulse_blb = pulse_bl
let failures = 0
let step = 0
let steps = 13
let split = low
let v_low = 0
let v_high = 0

* Steps 0 and 1 check the two ends of the span, then each step halves it. A positive split
* discharges BLB and leaves BL high, a negative one the other way round. The offset is BL minus
* BLB at 0.95 ns, after the test current has stopped and before SAE moves, averaged over the last
* runs that decided 1 and 0. At the SAE edge the amplifier's kickback has already moved the
* bitlines by a few mV, differently for each decision.
while step lt steps
  if step = 1
    let split = high
  end
  if step gt 1
    let split = (low + high) / 2
  end
  if split gt 0
    let pulse_bl[1] = 0
    let pulse_blb[1] = split
  else
    let pulse_bl[1] = -split
    let pulse_blb[1] = 0
  end
  alter @ibl[pulse] = pulse_bl
  alter @iblb[pulse] = pulse_blb
  tran 10p 3n
  let t_sae = 0
  meas tran t_sae when v(sae)=0.5*supply rise=1
  if t_sae = 0
    echo sense enable edge not found
    let failures = failures + 1
  end
  meas tran v_bl find v(bl) at=0.95n
  meas tran v_blb find v(blb) at=0.95n
  meas tran v_q find v(q) at=2.95n
  let difference = v_bl - v_blb
  let decided_one = v_q gt 0.5*supply
  if step = 0
    if decided_one
      echo span too small, the low end decided 1
      let failures = failures + 1
    end
    let v_low = difference
  end
  if step = 1
    if decided_one = 0
      echo span too small, the high end decided 0
      let failures = failures + 1
    end
    let v_high = difference
  end
  if step gt 1
    if decided_one
      let high = split
      let v_high = difference
    else
      let low = split
      let v_low = difference
    end
  end
  let step = step + 1
end

let resolution_mv = (v_high - v_low) * 1e3
if resolution_mv gt 0.3
  echo bisection did not reach 0.3 mV
  let failures = failures + 1
end
if failures = 0
  let offset_mv = (v_high + v_low) / 2 * 1e3
  print offset_mv
  print resolution_mv
end
.endc

.end
