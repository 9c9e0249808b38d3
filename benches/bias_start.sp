* bias start-up
.param ks=1 tramp=1e-6 tpd=1e-6
.nodeset v(xb.nb)=0.25 v(xb.pb)=0.7

* supply, flat or ramped from zero
vdd vdd 0 pwl(0 {vdd*ks} 1e-6 {vdd*ks} {1e-6+tramp} {vdd})
xb vdd 0 pd pdb iota ibuf bias

* loads through ammeters
vmo iota iotal 0
vmb ibuf ibufl 0
xlo iotal iotal vdd vdd sg13_lv_pmos w=2u l=2u
xlb ibufl ibufl vdd vdd sg13_lv_pmos w=2u l=2u

* power-down control through kit cells on the same supply, released at tpd
bpd run 0 v = v(vdd) * min(max((time - {tpd}) / 1e-9, 0), 1)
xi1 pd run vdd 0 sg13g2_inv_1
xi2 pdb pd vdd 0 sg13g2_inv_1

.control
* take the running point from the nodeset
alterparam tpd = -1
reset
op
let ibias = i(vmo) + i(vmb)
let isup = -i(vdd)
set iforced = "$&ibias"
set isupply = "$&isup"
echo "forced bias current $iforced A, supply $isupply A"

* release power-down at 1 us
alterparam tpd = 1e-6
reset
tran 5e-9 21.1e-6
meas tran ipd avg i(vdd) from=0.5e-6 to=0.95e-6
meas tran ipdrel find i(vmo) at=21e-6
meas tran ipdrel2 find i(vmb) at=21e-6
let r1 = (ipdrel + ipdrel2) / $iforced
set ratio1 = "$&r1"
let pdna = -ipd * 1e9
set pdcurrent = "$&pdna"

* ramp the supply over 1 us with pd low
alterparam ks = 0
alterparam tpd = -1
alterparam tramp = 1e-6
reset
tran 5e-9 22.1e-6
meas tran ir1 find i(vmo) at=22e-6
meas tran ir2 find i(vmb) at=22e-6
let r2 = (ir1 + ir2) / $iforced
set ratio2 = "$&r2"

* ramp the supply over 1 ms
alterparam tramp = 1e-3
reset
tran 5e-7 1.0211e-3
meas tran is1 find i(vmo) at=1.021e-3
meas tran is2 find i(vmb) at=1.021e-3
let r3 = (is1 + is2) / $iforced

echo "ratios after pd release, 1 us ramp, 1 ms ramp: $ratio1 $ratio2 $&r3"
let ratio = r3
if $ratio1 < ratio
  let ratio = $ratio1
end
if $ratio2 < ratio
  let ratio = $ratio2
end
let supua = $isupply * 1e6
echo "start_ratio = $&ratio"
echo "supply_ua = $&supua"
echo "pd_na = $pdcurrent"
.endc
.end
