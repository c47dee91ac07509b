Varith input mux switch resistance and off leakage

* supply and VBP stand-in, one reference device fed 1 uA
vdd vdd 0 {vdd}
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
ibp vbp 0 1u

* Pair 1 at level a, pair 2 at a + vb, the OTA side at a + vo. The 0 V
* sources read each port's current.
va a 0 0.7
vb b a 0
vo o a 1m
vh1 a eh1 0
vr1 a er1 0
vh2 b eh2 0
vr2 b er2 0
voh o eh 0
vor o er 0
vsel sel 0 0

xdut vdd 0 vbp sel eh1 er1 eh2 er2 eh er vr_mux

.control
set num_threads=1
option noinit

* read the supply
op
let supply = v(vdd)
set supply_text = "$&supply"
setplot const
destroy all

* Sweep the selected pair from 0.5 to 0.9 V with the OTA side 1 mV above it and
* the other pair 0.1 V above, so that a switch of the wrong pair drives current
* out of EH or ER. A negative resistance anywhere is reported as the figure.
echo "mux: on-resistance from 0.5 to 0.9 V, SEL low"
alter vb dc = 0.1
dc va 0.5 0.9 0.01
let rh = 1m/i(voh)
let rr = 1m/i(vor)
let ron1_kohm = max(vecmax(rh), vecmax(rr))/1000
let lowest = min(vecmin(rh), vecmin(rr))
if lowest < 0
  let ron1_kohm = lowest/1000
end
let rh_low = rh[0]
let rh_high = rh[40]
let rr_low = rr[0]
let rr_high = rr[40]
echo "mux: EH1 $&rh_low to $&rh_high Ohm, ER1 $&rr_low to $&rr_high Ohm from 0.5 to 0.9 V"
set ron1_text = "$&ron1_kohm"
setplot const
destroy all
echo "mux: on-resistance from 0.5 to 0.9 V, SEL high"
alter vsel dc = $supply_text
alter vb dc = -0.1
alter vo dc = -0.099
dc va 0.6 1.0 0.01
let rh = 1m/i(voh)
let rr = 1m/i(vor)
let ron2_kohm = max(vecmax(rh), vecmax(rr))/1000
let lowest = min(vecmin(rh), vecmin(rr))
if lowest < 0
  let ron2_kohm = lowest/1000
end
let rh_low = rh[0]
let rh_high = rh[40]
let rr_low = rr[0]
let rr_high = rr[40]
echo "mux: EH2 $&rh_low to $&rh_high Ohm, ER2 $&rr_low to $&rr_high Ohm from 0.5 to 0.9 V"
set ron2_text = "$&ron2_kohm"
setplot const
destroy all
let ron1_kohm = $ron1_text
let ron2_kohm = $ron2_text
let ron_max_kohm = max(ron1_kohm, ron2_kohm)
print ron1_kohm ron2_kohm ron_max_kohm

* Off leakage into the selected emitters, the other pair 0.1 V above and below.
* With SEL high the OTA side follows pair 2's level.
echo "mux: off leakage with the other pair 0.1 V away"
let off_leak_pa = 0
foreach level 0 $supply_text
  foreach offset 0.1 -0.1
    alter vsel dc = $level
    alter vb dc = $offset
    if $level = 0
      alter vo dc = 0
    else
      alter vo dc = $offset
    end
    op
    let now = 1e12*max(abs(i(voh)), abs(i(vor)))
    set now_text = "$&now"
    setplot const
    destroy all
    let off_leak_pa = max(off_leak_pa, $now_text)
  end
end
print off_leak_pa
.endc
.end
