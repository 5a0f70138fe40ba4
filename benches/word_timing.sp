enlat word timing: WE setup and hold and the largest load on Q of the word bench's circuit

.include word_circuit.inc

.control
.include word_pulse.inc

* LARGEST LOAD ON Q
* The spare bit gets an overlap of bit 7's on write 9 over the margin, and the
* load on its Q is bisected between 0.5 fF and 40 fF for each data level, with
* nine halvings after both ends.
set width = $margin_width
echo "width $margin_width" > word_load.txt
echo "data load start written" >> word_load.txt
foreach level 1 0
  set lightest = 0.5e-15
  set heaviest = 40e-15
  set step = 0
  repeat 11
    if $step eq 0
      set load = $lightest
    else
      if $step eq 1
        set load = $heaviest
      else
        let middle = ($lightest + $heaviest)/2
        set load = "$&middle"
      end
    end
    alter cqx = $load
    .include word_spare_run.inc
    echo "$level $load $&start $&written" >> word_load.txt
    if $step gt 1
      if written
        set lightest = $load
      else
        set heaviest = $load
      end
    end
    let next = $step + 1
    set step = "$&next"
    destroy all
  end
end

* SETUP AND HOLD OF WE
* One write at the third edge of CLK, at 2.5 ns at the source, after the data
* has changed, so that every bit flips and bit 7 falls. WE rises (setup) or
* falls (hold) at an offset from that edge at the sources, and a write passes
* as the parameters full and growth say, against the run at the passing end,
* which goes first. The lead at the generator's pins is written for every
* run, and ten halvings narrow the offset after both ends have been run.
* Only the source of WE changes from run to run. The runs must keep their
* 3.4 ns end, because at ss a WE that falls 20 ps after CLK leaves the even
* bits creeping to their rail, and an end at 3.2 ns moves the hold from 21 ps
* to 40 ps.
alterparam per = 1n
alterparam t0 = 500p
alterparam we_on = 1
reset
echo "kind offset lead q0 q1 q2 q3 q4 q5 q6 q7 delay passed" > word_we.txt
foreach setup 1 0
  if $setup eq 1
    set kind = setup
    set failing = -2e-10
  else
    set kind = hold
    set failing = -4.5e-10
  end
  set passing = 4.5e-10
  set reference = 1
  set step = 0
  repeat 12
    if $step eq 0
      set offset = $passing
    else
      if $step eq 1
        set offset = $failing
      else
        let middle = ($failing + $passing)/2
        set offset = "$&middle"
      end
    end
    if $setup eq 1
      let at = 2.485e-9 - ($offset)
      let ramped = at + 30p
      alter @vwe[pwl] = [ 0 0 $&at 0 $&ramped $&supply ]
    else
      let at = 2.485e-9 + ($offset)
      let ramped = at + 30p
      alter @vwe[pwl] = [ 0 0 125p 0 155p $&supply $&at $&supply $&ramped 0 ]
    end
    tran 9.7p 3.4n
    let one = (1 - full)*supply
    let zero = full*supply
    let half = 0.5*supply
    let last = length(time) - 1
    let q0_end = v(q0)[last]
    let q1_end = v(q1)[last]
    let q2_end = v(q2)[last]
    let q3_end = v(q3)[last]
    let q4_end = v(q4)[last]
    let q5_end = v(q5)[last]
    let q6_end = v(q6)[last]
    let q7_end = v(q7)[last]
    let written = (q0_end gt one) * (q1_end lt zero) * (q2_end gt one) * (q3_end lt zero) * (q4_end gt one) * (q5_end lt zero) * (q6_end gt one) * (q7_end lt zero)
    meas tran we_clk when v(clk)=$&half rise=1 from=2.2n
    if $setup eq 1
      meas tran we_at when v(we)=$&half rise=1
      let lead = we_clk - we_at
    else
      meas tran we_at when v(we)=$&half fall=1
      let lead = we_at - we_clk
    end
    let delay = 0
    if written
      meas tran we_q when v(q7)=$&half fall=1 from=2.2n
      let delay = we_q - we_clk
    end
    if $step eq 0
      set reference = "$&delay"
    end
    let passed = written * (delay le growth*$reference)
    echo "$kind $offset $&lead $&q0_end $&q1_end $&q2_end $&q3_end $&q4_end $&q5_end $&q6_end $&q7_end $&delay $&passed" >> word_we.txt
    if $step gt 1
      if passed
        set passing = $offset
      else
        set failing = $offset
      end
    end
    let next = $step + 1
    set step = "$&next"
    destroy all
  end
end
.endc

.end
