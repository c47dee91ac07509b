Varith OTA differential gain at the balance

* supply and tail bias stand-in, one reference device fed 1 uA
vdd vdd 0 {vdd}
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
ibn vdd vbn 1u

* emitters at a 0.7 V common mode through 1 kOhm, the offset trimmed on ER
veh eh_drive 0 0.7
reh eh_drive eh 1k
ver er_drive 0 0.7
rer er_drive er 1k

xdut vdd 0 vbn eh er dh out vr_ota

* balanced DAC stand-in and the gain stage's gate
ia vdd out 1.5u
ib vdd dh 1.5u
cgate out 0 0.2p

.control
set num_threads=1
option noinit
echo "ota_gain: bisecting the ER offset until OUT equals DH"

* Bisect the ER source. OUT rises with EH - ER, so a high OUT raises ER.
let low = 0.68
let high = 0.72
let step = 0
while step < 36
  let middle = (low + high)/2
  alter ver dc = middle
  op
  let error = v(out) - v(dh)
  set text = "$&error"
  setplot const
  destroy all
  let error = $text
  if error > 0
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end

* report the balance
let balance = (low + high)/2
alter ver dc = balance
op
let offset_mv = 1000*(v(eh) - v(er))
let balance_error_uv = 1e6*(v(out) - v(dh))
let v_dh = v(dh)
let vds_pair_v = v(dh) - v(xdut.tail)
let vds_tail_v = v(xdut.tail)
print offset_mv balance_error_uv v_dh vds_pair_v vds_tail_v
setplot const
destroy all

* step ER by -/+50 uV about the balance
echo "ota_gain: input steps of +/-50 uV"
alter ver dc = balance - 50u
op
let out_now = v(out)
let input_now = v(eh) - v(er)
set out_text = "$&out_now"
set input_text = "$&input_now"
setplot const
destroy all
let out_up = $out_text
let input_up = $input_text
alter ver dc = balance + 50u
op
let out_now = v(out)
let input_now = v(eh) - v(er)
set out_text = "$&out_now"
set input_text = "$&input_now"
setplot const
destroy all
let out_down = $out_text
let input_down = $input_text
let ota_gain = (out_up - out_down)/(input_up - input_down)
print ota_gain
.endc
.end
