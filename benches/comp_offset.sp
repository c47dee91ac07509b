Varith comparator input offset by bisection

* Supply, and the reference on INN through 1 kOhm
vdd vdd 0 {vdd}
vref ref_src 0 dc 0.9
rref ref_src inn 1k

* Input step against the reference, through VO's 100 kOhm source
vstep inp_src ref_src dc 0
rinp inp_src inp 100k

* Clock through a kit inverter; the comparator resets
* until 0.5 us and then decides
vclk clk_src 0 pulse({vdd} 0 0.5u 1n 1n 1u 2u)
rclk clk_src clk 1k
xclkinv clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1

* Comparator and its load
xcomp vdd 0 clkb inp inn out vr_comp
xbuf out 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_1
ccmp cmp 0 5f

* Start with the latch cleared, to avoid a metastable operating point
.nodeset v(out)=0 v(xcomp.outb)={vdd}

.control
set num_threads=1
option noinit

* Test both ends of the +/-32 mV range, then halve it seven times to 0.5 mV.
* Every trial starts from the operating point, where the 5 pF inputs have
* settled, so the trials do not depend on each other.
echo "comp_offset: testing -32 mV and +32 mV, then bisecting"
let low = -32m
let high = 32m
let bracketed = 0
let step = 0
while step < 9
  if step = 0
    let trial = low
  else
    if step = 1
      let trial = high
    else
      let trial = (low + high)/2
    end
  end
  alter vstep dc = trial
  tran 1n 1.2u 0 1n
  let level = v(out)[length(v(out)) - 1] / v(vdd)[0]
  set level_text = "$&level"
  setplot const
  destroy all
  let level = $level_text
  let trial_mv = 1000 * trial
  echo "comp_offset: $&trial_mv mV gives OUT at $&level of the supply"

  * Refuse an output that is still between the rails
  if level > 0.2
    if level < 0.8
      echo "comp_offset: no decision at $&trial_mv mV"
      break
    end
  end

  * Both ends must decide opposite ways before the bisection starts
  if step = 0
    if level > 0.5
      echo "comp_offset: OUT is high at -32 mV"
      break
    end
  end
  if step = 1
    if level < 0.5
      echo "comp_offset: OUT is low at +32 mV"
      break
    end
    let bracketed = 1
  end
  if step > 1
    if level > 0.5
      let high = trial
    else
      let low = trial
    end
  end
  let step = step + 1
end

* Offset: midpoint of the highest step that gave 0 and the lowest that gave 1
if step = 9
  if bracketed = 1
    let offset_mv = 500 * (low + high)
    print offset_mv
  end
end
.endc
.end
