* trim dac with its bias
.option method=gear reltol=1e-4
.param b0=1 b1=1 b2=1 b3=1 b4=1 b5=1 b6=0 tpd=0.5e-6

* supplies, bias and dac apart so that the dac current can be read
vdb vdb 0 {vdd}
vdd vdd 0 {vdd}
xb vdb 0 pd pdb iota ibuf idac bias
xd vdd 0 out code0 code1 code2 code3 code4 code5 code6 idac pd pdb dac

* bias loads for the ota and the buffer
xlo iota iota vdb vdb sg13_lv_pmos w=2u l=2u
xlb ibuf ibuf vdb vdb sg13_lv_pmos w=2u l=2u

* column held at 0.45 V through 50 Ohm
rh out hold 50
vh hold 0 0.45

* code pins
ec0 code0 0 vdb 0 {b0}
ec1 code1 0 vdb 0 {b1}
ec2 code2 0 vdb 0 {b2}
ec3 code3 0 vdb 0 {b3}
ec4 code4 0 vdb 0 {b4}
ec5 code5 0 vdb 0 {b5}
ec6 code6 0 vdb 0 {b6}

* power-down released at tpd through kit cells
bpd run 0 v = v(vdb) * min(max((time - {tpd}) / 1e-9, 0), 1)
xi1 pd run vdb 0 sg13g2_inv_1
xi2 pdb pd vdb 0 sg13g2_inv_1

.control
save i(vh) i(vdd) v(xd.pgate) v(xd.ngate) v(idac)

* code 0
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 0
alterparam b5 = 0
reset
tran 4e-9 3e-6
meas tran izero avg i(vh) from=2.5e-6 to=3e-6
set zero = "$&izero"

* code +63 sources into the column
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
alterparam b3 = 1
alterparam b4 = 1
alterparam b5 = 1
reset
tran 4e-9 3e-6
meas tran ipos avg i(vh) from=2.5e-6 to=3e-6
meas tran spos avg i(vdd) from=2.5e-6 to=3e-6
let err = abs(i(vh) - ipos) / abs(ipos)
meas tran tpos when err=5e-4 cross=last
set plus = "$&ipos"
set supplyplus = "$&spos"
let tp = tpos - 0.5e-6
set settleplus = "$&tp"

* code -63 sinks from the column
alterparam b6 = 1
reset
tran 4e-9 3e-6
meas tran ineg avg i(vh) from=2.5e-6 to=3e-6
meas tran sneg avg i(vdd) from=2.5e-6 to=3e-6
let err = abs(i(vh) - ineg) / abs(ineg)
meas tran tneg when err=5e-4 cross=last
let tn = tneg - 0.5e-6

let lsb = (abs($plus - $zero) + abs(ineg - $zero)) / 2 / 63 * 1e9
let ratio = abs($plus) / abs(ineg)
let settle = tn
if $settleplus > settle
  let settle = $settleplus
end
let settle = settle * 1e6
let supply = -$supplyplus
if -sneg > supply
  let supply = -sneg
end
let supply = supply * 1e6
echo "code 0, +63, -63: $zero $plus $&ineg A"
echo "settling +63, -63: $settleplus $&tn s"
echo "lsb_na = $&lsb"
echo "sign_ratio = $&ratio"
echo "settle_us = $&settle"
echo "supply_ua = $&supply"
.endc
.end
