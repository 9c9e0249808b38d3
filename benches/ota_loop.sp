* ota loop gain, integrating and in reset

* The loop runs inside core, where no injection point exists, so each copy
* below rebuilds it from the ota cell with core's Cint, reset gate, reset
* resistor and Cc at their drawn sizes. Each loop is broken at the ota's
* inverting input, a large capacitance, and measured by voltage and current
* injection combined (Middlebrook), which is exact for any source and load.

vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* bench sources behind 50 Ohm
vrefsrc vrefs 0 0.45
rvref vrefs vref 50
vdsrc vds 0 0.75
rvd vds vd 50
vbsrc vbs 0 0.15
rvb vbs vb 50
vclsrc vclamp 0 0.33

* int loop
xotaint vdd 0 refint xint voint ibiasint pd pdb ota
ibiasint ibiasint 0 4e-6
rrefint refint vref 50
vinjint xint colint dc 0 ac 0
iinjint 0 colint dc 0 ac 0
xcintint colint voint cap_cmim w=36.5u l=36.5u
cintbpint voint 0 20f
xrstnint voint 0 resetint 0 sg13_lv_nmos w=10u l=0.13u ng=2
xrstpint voint vdd resetint vdd sg13_lv_pmos w=10u l=0.13u ng=2
xrstrint resetint colint 0 rppd w=1u l=228u
cwresetint resetint 0 3f
xccint cdsint voint cap_cmim w=25.8u l=25.8u
ccbpint voint 0 10f
choldint cdsint 0 0.33p
rbleedint cdsint vclamp 1e9
cloadint voint 0 2p
cwireint colint 0 0.6p
cdacint colint 0 0.15p
* column ballast from core
xcolint colint 0 cap_cmim w=73u l=73u
xonint colint pixint vdd 0 vdd 0 rowsel
rpixint pixint vd r={20e3*exp(-0.02*(temper-27))}
rblindint colint vb r={20e3*exp(-0.02*(temper-27))}
xoffint0 colint vd 0 vdd vdd 0 rowsel
xoffint1 colint vd 0 vdd vdd 0 rowsel
xoffint2 colint vd 0 vdd vdd 0 rowsel
xoffint3 colint vd 0 vdd vdd 0 rowsel
xoffint4 colint vd 0 vdd vdd 0 rowsel
xoffint5 colint vd 0 vdd vdd 0 rowsel
xoffint6 colint vd 0 vdd vdd 0 rowsel
xoffint7 colint vd 0 vdd vdd 0 rowsel
xoffint8 colint vd 0 vdd vdd 0 rowsel
xoffint9 colint vd 0 vdd vdd 0 rowsel
xoffint10 colint vd 0 vdd vdd 0 rowsel
xoffint11 colint vd 0 vdd vdd 0 rowsel
xoffint12 colint vd 0 vdd vdd 0 rowsel
xoffint13 colint vd 0 vdd vdd 0 rowsel
xoffint14 colint vd 0 vdd vdd 0 rowsel
xoffint15 colint vd 0 vdd vdd 0 rowsel
xoffint16 colint vd 0 vdd vdd 0 rowsel
xoffint17 colint vd 0 vdd vdd 0 rowsel
xoffint18 colint vd 0 vdd vdd 0 rowsel
xoffint19 colint vd 0 vdd vdd 0 rowsel
xoffint20 colint vd 0 vdd vdd 0 rowsel
xoffint21 colint vd 0 vdd vdd 0 rowsel
xoffint22 colint vd 0 vdd vdd 0 rowsel
xoffint23 colint vd 0 vdd vdd 0 rowsel
xoffint24 colint vd 0 vdd vdd 0 rowsel
xoffint25 colint vd 0 vdd vdd 0 rowsel
xoffint26 colint vd 0 vdd vdd 0 rowsel
xoffint27 colint vd 0 vdd vdd 0 rowsel
xoffint28 colint vd 0 vdd vdd 0 rowsel
xoffint29 colint vd 0 vdd vdd 0 rowsel
xoffint30 colint vd 0 vdd vdd 0 rowsel

* the integrator has no dc feedback of its own, so this inductor holds vo
* at the column level and opens above a few hertz
lhold voint colint 1e6

* rst loop
xotarst vdd 0 refrst xrst vorst ibiasrst pd pdb ota
ibiasrst ibiasrst 0 4e-6
rrefrst refrst vref 50
vinjrst xrst colrst dc 0 ac 0
iinjrst 0 colrst dc 0 ac 0
xcintrst colrst vorst cap_cmim w=36.5u l=36.5u
cintbprst vorst 0 20f
xrstnrst vorst vdd resetrst 0 sg13_lv_nmos w=10u l=0.13u ng=2
xrstprst vorst 0 resetrst vdd sg13_lv_pmos w=10u l=0.13u ng=2
xrstrrst resetrst colrst 0 rppd w=1u l=228u
cwresetrst resetrst 0 3f
xccrst cdsrst vorst cap_cmim w=25.8u l=25.8u
ccbprst vorst 0 10f
choldrst cdsrst 0 0.33p
rbleedrst cdsrst vclamp 1e9
cloadrst vorst 0 2p
cwirerst colrst 0 0.6p
cdacrst colrst 0 0.15p
* column ballast from core
xcolrst colrst 0 cap_cmim w=73u l=73u
xonrst colrst pixrst vdd 0 vdd 0 rowsel
rpixrst pixrst vd r={20e3*exp(-0.02*(temper-27))}
rblindrst colrst vb r={20e3*exp(-0.02*(temper-27))}
xoffrst0 colrst vd 0 vdd vdd 0 rowsel
xoffrst1 colrst vd 0 vdd vdd 0 rowsel
xoffrst2 colrst vd 0 vdd vdd 0 rowsel
xoffrst3 colrst vd 0 vdd vdd 0 rowsel
xoffrst4 colrst vd 0 vdd vdd 0 rowsel
xoffrst5 colrst vd 0 vdd vdd 0 rowsel
xoffrst6 colrst vd 0 vdd vdd 0 rowsel
xoffrst7 colrst vd 0 vdd vdd 0 rowsel
xoffrst8 colrst vd 0 vdd vdd 0 rowsel
xoffrst9 colrst vd 0 vdd vdd 0 rowsel
xoffrst10 colrst vd 0 vdd vdd 0 rowsel
xoffrst11 colrst vd 0 vdd vdd 0 rowsel
xoffrst12 colrst vd 0 vdd vdd 0 rowsel
xoffrst13 colrst vd 0 vdd vdd 0 rowsel
xoffrst14 colrst vd 0 vdd vdd 0 rowsel
xoffrst15 colrst vd 0 vdd vdd 0 rowsel
xoffrst16 colrst vd 0 vdd vdd 0 rowsel
xoffrst17 colrst vd 0 vdd vdd 0 rowsel
xoffrst18 colrst vd 0 vdd vdd 0 rowsel
xoffrst19 colrst vd 0 vdd vdd 0 rowsel
xoffrst20 colrst vd 0 vdd vdd 0 rowsel
xoffrst21 colrst vd 0 vdd vdd 0 rowsel
xoffrst22 colrst vd 0 vdd vdd 0 rowsel
xoffrst23 colrst vd 0 vdd vdd 0 rowsel
xoffrst24 colrst vd 0 vdd vdd 0 rowsel
xoffrst25 colrst vd 0 vdd vdd 0 rowsel
xoffrst26 colrst vd 0 vdd vdd 0 rowsel
xoffrst27 colrst vd 0 vdd vdd 0 rowsel
xoffrst28 colrst vd 0 vdd vdd 0 rowsel
xoffrst29 colrst vd 0 vdd vdd 0 rowsel
xoffrst30 colrst vd 0 vdd vdd 0 rowsel

.control
* voltage injection
alter @vinjint[acmag] = 1
alter @vinjrst[acmag] = 1
ac dec 40 10 1e10
let tvint = -v(colint) / v(xint)
let tvrst = -v(colrst) / v(xrst)

* current injection
alter @vinjint[acmag] = 0
alter @vinjrst[acmag] = 0
alter @iinjint[acmag] = 1
alter @iinjrst[acmag] = 1
ac dec 40 10 1e10
let tiint = (1 + i(vinjint)) / (-i(vinjint))
let tirst = (1 + i(vinjrst)) / (-i(vinjrst))

* combine and find the upper unity crossing
let tint = (ac1.tvint * tiint - 1) / (ac1.tvint + tiint + 2)
let trst = (ac1.tvrst * tirst - 1) / (ac1.tvrst + tirst + 2)
let gint = db(tint)
let grst = db(trst)
let pint = 180 / pi * cph(tint)
let prst = 180 / pi * cph(trst)
meas ac crossint when gint=0 fall=last
meas ac crossrst when grst=0 fall=last
meas ac phint find pint when gint=0 fall=last
meas ac phrst find prst when grst=0 fall=last
meas ac crosslow when gint=0 rise=1
let pm_int_deg = 180 + phint - 360 * floor((180 + phint) / 360)
let pm_rst_deg = 180 + phrst - 360 * floor((180 + phrst) / 360)
let pm_deg = pm_int_deg
if pm_rst_deg < pm_int_deg
  let pm_deg = pm_rst_deg
end
echo "fc_int_hz = $&crossint"
echo "fc_rst_hz = $&crossrst"
echo "flow_int_hz = $&crosslow"
echo "pm_int_deg = $&pm_int_deg"
echo "pm_rst_deg = $&pm_rst_deg"
echo "pm_deg = $&pm_deg"
.endc
.end
