Lovis comparator: decision time, power, kickback and reset at the comparator's own load
.param vdm=1m

* SUPPLIES
* the drivers take their own supply so that comp.power_uw is the comparator alone
VDDD vddd 0 {vddd}
VDRV vdrv 0 {vddd}

* INPUTS
* OTA2 stand-in: 20 kOhm a side at 0.25 V common mode, polarity alternating each cycle
VINP srcp 0 PWL(0 {0.25+vdm/2} 545n {0.25+vdm/2} 555n {0.25-vdm/2} 1045n {0.25-vdm/2} 1055n {0.25+vdm/2}
+ 1545n {0.25+vdm/2} 1555n {0.25-vdm/2} 2045n {0.25-vdm/2} 2055n {0.25+vdm/2}) AC 1
VINN srcn 0 PWL(0 {0.25-vdm/2} 545n {0.25-vdm/2} 555n {0.25+vdm/2} 1045n {0.25+vdm/2} 1055n {0.25-vdm/2}
+ 1545n {0.25-vdm/2} 1555n {0.25+vdm/2} 2045n {0.25+vdm/2} 2055n {0.25-vdm/2})
RINP srcp inp 20k
RINN srcn inn 20k

* CLOCK AND RESET
* 1 ns bench edges through 1 kOhm into the clock generator's kind of driver
VCK ckin 0 PULSE(0 {vddd} 299n 1n 1n 245n 500n)
RCK ckin cka 1k
XCK1 vdrv 0 cka ckb lovis_inv
XCK2 vdrv 0 ckb ckc lovis_inv4
VRS rsin 0 PWL(0 {vddd} 100n {vddd} 101n 0 2400n 0 2401n {vddd})
RRS rsin rsa 1k
XRS1 vdrv 0 rsa rsb lovis_inv
XRS2 vdrv 0 rsb rst lovis_inv4
* rst line wire load est.
XCRS rst 0 cap_cmim w=5.7u l=5.7u

* DEVICE UNDER TEST
XDUT vddd 0 inp inn ckc rst d db done lovis_comp
* dac switch gates, about 50 fF a side
XCD d 0 cap_cmim w=5.7u l=5.7u
XCDB db 0 cap_cmim w=5.7u l=5.7u

.option method=gear reltol=1e-4
.save v(vddd) v(inp) v(inn) v(srcp) v(srcn) v(ckc) v(d) v(db) v(rst) i(VDDD)

.control
* source resistance as RINP
let rs = 20e3
ac lin 1 1meg 1meg
let cin = imag((v(srcp) - v(inp)) / rs / v(inp)) / (2 * pi * 1e6)
let cin_ff = 1e15 * cin
set cin_text = "$&cin_ff"
tran 20p 3000n
let vsup = v(vddd)[0]
let half = 0.5 * vsup
let t_dec = -1
let ok = 1
let k = 1
repeat 4
  let ta = -1
  let tb = -1
  let tc = -1
  meas tran ta WHEN v(ckc)=$&half RISE=$&k
  meas tran tb WHEN v(d)=$&half CROSS=$&k
  meas tran tc WHEN v(db)=$&half CROSS=$&k
  if ta < 0 or tb < ta or tc < ta
    let ok = 0
  end
  if tb - ta > t_dec
    let t_dec = tb - ta
  end
  if tc - ta > t_dec
    let t_dec = tc - ta
  end
  let k = k + 1
end
let t_dec_ns = 1e9 * t_dec
let qdd = -1
meas tran qdd INTEG i(VDDD) FROM=250n TO=2250n
let power_uw = 1e6 * (-qdd / 2000n) * vsup
let kick = -1
let kickn = -1
let kp = abs(v(inp) - v(srcp))
let kn = abs(v(inn) - v(srcn))
meas tran kick MAX kp FROM=150n TO=2250n
meas tran kickn MAX kn FROM=150n TO=2250n
if kickn > kick
  let kick = kickn
end
let kick_mv = 1e3 * kick
let qk = 1
let ip = (v(srcp) - v(inp)) / rs
meas tran qk INTEG ip FROM=290n TO=340n
let kick_fc = 1e15 * abs(qk)
let d1 = -1
let db1 = -1
let d2 = -1
let db2 = -1
let d0 = -1
meas tran d0 FIND v(d) AT=2390n
meas tran d1 FIND v(d) AT=2450n
meas tran db1 FIND v(db) AT=2450n
meas tran d2 FIND v(d) AT=2950n
meas tran db2 FIND v(db) AT=2950n
let hi = 0.9 * vsup
let lo = 0.1 * vsup
let d_reset_ok = 0
if d0 > hi and d1 < lo and db1 > hi and d2 < lo and db2 > hi
  let d_reset_ok = 1
end
if ok > 0
  echo "t_dec_ns = $&t_dec_ns"
end
if qdd < 0
  echo "power_uw = $&power_uw"
end
if kick > 0
  echo "kick_mv = $&kick_mv"
  echo "kick_fc = $&kick_fc"
end
echo "cin_ff = $cin_text"
if d0 > -1 and d2 > -1
  echo "d_reset_ok = $&d_reset_ok"
end
.endc
.end
