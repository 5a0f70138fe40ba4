enlat word: enlat_pgen and eight enlat_bit on the Metal3 word line

* PARAMETERS
* per and t0 are the clock period and the first rising CLK at 50%, both at
* the sources. WE goes to we_on at we_up and back to 0 at we_down. The x_
* parameters shape the ideal pulse of the spare bit and load its Q.
.param per=1n t0={per} we_on=1 we_up={t0/4} we_down=1
.param x_start=1 x_w=100p x_pa=0 x_pb=0 x_pc=0 x_pd=0
.param x_tpr=30p x_tpf=30p x_tnf=30p x_tnr=30p x_data=1 x_load=2f

* Metal3 at its least width of 0.2 um. The sheet resistance of 0.088 ohm per
* square is RPSQ of Metal3 in the kit's typical ITF
* (libs.tech/parasitics/itf/sg13g2_typ.itf). The capacitance of 0.183 fF/um is
* the Metal3 cap in LAYERS_RC of the kit's LibreLane configuration
* (libs.tech/librelane/config.tcl), a fit that counts the neighbouring tracks.
* Both are typical values and are used at every corner.
.param m3_sheet=0.088 m3_width=0.2 m3_cap=0.183f

* A bit line runs over the 16 rows of the register file (60.5 um of Metal2 at
* 0.169 fF/um, from the same LAYERS_RC) and carries the DN pins of the other
* 15 bits (1.32 fF each in our typical Liberty).
.param m2_cap=0.169f dn_pin=1.32f
.param bit_line={16*3.78*m2_cap + 15*dn_pin}

* SUPPLIES
* The spare bit and the kit drivers have supplies of their own, so that only
* the word is in vword.
vword vdd_word 0 {vdd}
vaux vdd_aux 0 {vdd}
vdrive vdd_drive 0 {vdd}

* CLOCK AND WRITE ENABLE
* Kit buffers drive CLK and WE from ideal 30 ps ramps. Each buffer has a
* supply of its own and an unloaded twin on another, and what the word's pin
* costs is the difference of the two supplies' energy, which the word's
* energy counts.
vclk clk_in 0 pulse(0 {vdd} {t0-15p} 30p 30p {per/2-30p} {per})
vwe we_in 0 pwl(0 0 {we_up} 0 {we_up+30p} {we_on*vdd} {we_down} {we_on*vdd} {we_down+30p} 0)
vclk_drive vdd_clk 0 {vdd}
vclk_spare vdd_clk_spare 0 {vdd}
vwe_drive vdd_we 0 {vdd}
vwe_spare vdd_we_spare 0 {vdd}
xclk_drive clk clk_in vdd_clk 0 sg13g2_buf_2
xclk_spare clk_spare clk_in vdd_clk_spare 0 sg13g2_buf_2
xwe_drive we we_in vdd_we 0 sg13g2_buf_1
xwe_spare we_spare we_in vdd_we_spare 0 sg13g2_buf_1

* DATA
* data_a and data_b change at CLK fall with 30 ps ramps, and one sg13g2_buf_2
* drives each bit's line, because the write driver is not drawn yet. The
* buffers' charge of the lines is paid by the column and is not counted here.
* Writes 0 and 1 set the starting state. Over writes 2 to 17, data_a is
* 1 1 0 1 1 1 0 0 1 0 0 1 1 1 0 0, which changes exactly 8 times in 16
* writes, and data_b is its complement. A bit stores the complement of its
* DN, so even bits take data_b as DN and store data_a, and odd bits take
* data_a and store data_b. Every bit has 50% activity and neighbours differ.
.param tdata=30p
.func change(k) {t0+(k-0.5)*per}
vdata_a data_a 0 pwl(0 0
+ {change(2)} 0 {change(2)+tdata} {vdd}
+ {change(4)} {vdd} {change(4)+tdata} 0
+ {change(5)} 0 {change(5)+tdata} {vdd}
+ {change(8)} {vdd} {change(8)+tdata} 0
+ {change(10)} 0 {change(10)+tdata} {vdd}
+ {change(11)} {vdd} {change(11)+tdata} 0
+ {change(13)} 0 {change(13)+tdata} {vdd}
+ {change(16)} {vdd} {change(16)+tdata} 0)
vdata_b data_b 0 pwl(0 {vdd}
+ {change(2)} {vdd} {change(2)+tdata} 0
+ {change(4)} 0 {change(4)+tdata} {vdd}
+ {change(5)} {vdd} {change(5)+tdata} 0
+ {change(8)} 0 {change(8)+tdata} {vdd}
+ {change(10)} {vdd} {change(10)+tdata} 0
+ {change(11)} 0 {change(11)+tdata} {vdd}
+ {change(13)} {vdd} {change(13)+tdata} 0
+ {change(16)} 0 {change(16)+tdata} {vdd})
xdn_drive0 dn0 data_b vdd_drive 0 sg13g2_buf_2
xdn_drive1 dn1 data_a vdd_drive 0 sg13g2_buf_2
xdn_drive2 dn2 data_b vdd_drive 0 sg13g2_buf_2
xdn_drive3 dn3 data_a vdd_drive 0 sg13g2_buf_2
xdn_drive4 dn4 data_b vdd_drive 0 sg13g2_buf_2
xdn_drive5 dn5 data_a vdd_drive 0 sg13g2_buf_2
xdn_drive6 dn6 data_b vdd_drive 0 sg13g2_buf_2
xdn_drive7 dn7 data_a vdd_drive 0 sg13g2_buf_2
cdn0 dn0 0 {bit_line}
cdn1 dn1 0 {bit_line}
cdn2 dn2 0 {bit_line}
cdn3 dn3 0 {bit_line}
cdn4 dn4 0 {bit_line}
cdn5 dn5 0 {bit_line}
cdn6 dn6 0 {bit_line}
cdn7 dn7 0 {bit_line}

* WORD LINE
.subckt m3_wire a b span=4.8
r1 a b {m3_sheet*span/m3_width}
c1 a 0 {m3_cap*span/2}
c2 b 0 {m3_cap*span/2}
.ends m3_wire

* 39 um for each line: 5.4 um from the generator's pin to bit 0, then one
* bit pitch of 4.8 um to each next bit.
vsense_p pg p_gen 0
vsense_pn png pn_gen 0
xwire_p0 p_gen p0 m3_wire span=5.4
xwire_p1 p0 p1 m3_wire
xwire_p2 p1 p2 m3_wire
xwire_p3 p2 p3 m3_wire
xwire_p4 p3 p4 m3_wire
xwire_p5 p4 p5 m3_wire
xwire_p6 p5 p6 m3_wire
xwire_p7 p6 p7 m3_wire
xwire_pn0 pn_gen pn0 m3_wire span=5.4
xwire_pn1 pn0 pn1 m3_wire
xwire_pn2 pn1 pn2 m3_wire
xwire_pn3 pn2 pn3 m3_wire
xwire_pn4 pn3 pn4 m3_wire
xwire_pn5 pn4 pn5 m3_wire
xwire_pn6 pn5 pn6 m3_wire
xwire_pn7 pn6 pn7 m3_wire

* WORD
xgen clk we pg png vdd_word 0 enlat_pgen
xbit0 dn0 p0 pn0 q0 vdd_word 0 enlat_bit
xbit1 dn1 p1 pn1 q1 vdd_word 0 enlat_bit
xbit2 dn2 p2 pn2 q2 vdd_word 0 enlat_bit
xbit3 dn3 p3 pn3 q3 vdd_word 0 enlat_bit
xbit4 dn4 p4 pn4 q4 vdd_word 0 enlat_bit
xbit5 dn5 p5 pn5 q5 vdd_word 0 enlat_bit
xbit6 dn6 p6 pn6 q6 vdd_word 0 enlat_bit
xbit7 dn7 p7 pn7 q7 vdd_word 0 enlat_bit
cq0 q0 0 2f
cq1 q1 0 2f
cq2 q2 0 2f
cq3 q3 0 2f
cq4 q4 0 2f
cq5 q5 0 2f
cq6 q6 0 2f
cq7 q7 0 2f

* SPARE BIT FOR THE LEAST PULSE
* An ideal P and PN with bit 7's slews and skew. The trailing edges follow
* x_w, the time with P above 50% and PN below 50%. Where the ramps would cross
* below the rail, the pulse becomes a triangle through the same 50% points.
.func apex(rise, fall, up, down) {((fall+down/2)*up + (rise-up/2)*down)/(up+down)}
.param xp_rise={x_start+x_pa} xp_fall={x_start+x_w+x_pb}
.param xn_fall={x_start+x_pc} xn_rise={x_start+x_w+x_pd}
.param xp_apex={apex(xp_rise, xp_fall, x_tpr, x_tpf)}
.param xn_apex={apex(xn_fall, xn_rise, x_tnf, x_tnr)}
.param xp_top={min(1, (xp_apex-xp_rise+x_tpr/2)/x_tpr)}
.param xn_top={min(1, (xn_apex-xn_fall+x_tnf/2)/x_tnf)}
vpx px 0 pwl(0 0 {xp_rise-x_tpr/2} 0
+ {min(xp_rise+x_tpr/2, xp_apex)} {xp_top*vdd}
+ {max(xp_fall-x_tpf/2, xp_apex+0.01p)} {xp_top*vdd}
+ {xp_fall+x_tpf/2} 0)
vpnx pnx 0 pwl(0 {vdd} {xn_fall-x_tnf/2} {vdd}
+ {min(xn_fall+x_tnf/2, xn_apex)} {(1-xn_top)*vdd}
+ {max(xn_rise-x_tnr/2, xn_apex+0.01p)} {(1-xn_top)*vdd}
+ {xn_rise+x_tnr/2} {vdd})
vdnx datan_x 0 {(1-x_data)*vdd}
xbitx datan_x px pnx qx vdd_aux 0 enlat_bit
cqx qx 0 {x_load}

.ic v(q0)=0 v(q1)={vdd} v(q2)=0 v(q3)={vdd} v(q4)=0 v(q5)={vdd} v(q6)=0 v(q7)={vdd}
+ v(qx)={(1-x_data)*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The time steps are odd on purpose. With a step that divides the 5 ps grid
* of the sources' corners, a time point can land a few ulps short of a
* corner, and ngspice then stops with a timestep too small. Each pattern run
* ends at least 0.23 ns past its last whole cycle at the sources, so that the
* last cycle at the pins, behind the CLK buffer, is whole too.

* WRITES AT 1 GHZ
tran 19.7p 19.38n
wrdata word_1ghz.txt v(clk) v(data_a) v(data_b) v(q0) v(q7) v(p7) v(pn7) i(vword) i(vsense_p) i(vsense_pn) i(vclk_drive) i(vclk_spare) i(vwe_drive) i(vwe_spare)

* Pulse shape at bit 7 on the edge of write 9, measured only where P and PN
* swing past 20% and 80%, so that a missing pulse leaves the nominal shape
* and the bench still gives every figure. The ramps are whole swings, taken
* as the 20% to 80% time over 0.6.
let low = 0.2*v(vdd_word)[0]
let high = 0.8*v(vdd_word)[0]
let half = 0.5*v(vdd_word)[0]
let from = 10n
let to = 10.9n
let inside = (time ge from) * (time le to)
let p_peak = vecmax(v(p7)*inside)
let pn_least = vecmin(v(pn7) + v(vdd_word)*(1-inside))
set shape = nominal
set p_rise = 10.1n
set p_fall = 10.2n
set pn_fall = 10.1n
set pn_rise = 10.2n
set p_up = 30p
set p_down = 30p
set pn_down = 30p
set pn_up = 30p
if (p_peak gt high) & (pn_least lt low)
  meas tran m_p_rise when v(p7)=$&half rise=1 from=$&from to=$&to
  meas tran m_p_fall when v(p7)=$&half fall=1 from=$&from to=$&to
  meas tran m_pn_fall when v(pn7)=$&half fall=1 from=$&from to=$&to
  meas tran m_pn_rise when v(pn7)=$&half rise=1 from=$&from to=$&to
  meas tran m_p_low_up when v(p7)=$&low rise=1 from=$&from to=$&to
  meas tran m_p_high_up when v(p7)=$&high rise=1 from=$&from to=$&to
  meas tran m_p_high_down when v(p7)=$&high fall=1 from=$&from to=$&to
  meas tran m_p_low_down when v(p7)=$&low fall=1 from=$&from to=$&to
  meas tran m_pn_high_down when v(pn7)=$&high fall=1 from=$&from to=$&to
  meas tran m_pn_low_down when v(pn7)=$&low fall=1 from=$&from to=$&to
  meas tran m_pn_low_up when v(pn7)=$&low rise=1 from=$&from to=$&to
  meas tran m_pn_high_up when v(pn7)=$&high rise=1 from=$&from to=$&to
  let ramp_p_up = (m_p_high_up - m_p_low_up)/0.6
  let ramp_p_down = (m_p_low_down - m_p_high_down)/0.6
  let ramp_pn_down = (m_pn_low_down - m_pn_high_down)/0.6
  let ramp_pn_up = (m_pn_high_up - m_pn_low_up)/0.6
  set shape = measured
  set p_rise = "$&m_p_rise"
  set p_fall = "$&m_p_fall"
  set pn_fall = "$&m_pn_fall"
  set pn_rise = "$&m_pn_rise"
  set p_up = "$&ramp_p_up"
  set p_down = "$&ramp_p_down"
  set pn_down = "$&ramp_pn_down"
  set pn_up = "$&ramp_pn_up"
end
echo "shape p_rise p_fall pn_fall pn_rise p_up p_down pn_down pn_up" > word_shape.txt
echo "$shape $p_rise $p_fall $pn_fall $pn_rise $p_up $p_down $pn_down $pn_up" >> word_shape.txt
destroy all

* WRITES AT 2 GHZ AND 100 MHZ
alterparam per = 500p
reset
tran 19.7p 9.73n
wrdata word_2ghz.txt v(clk) v(data_a) v(data_b) v(q0) v(q7)
destroy all

alterparam per = 10n
reset
tran 49.3p 190.28n
wrdata word_100mhz.txt v(clk) v(data_a) v(data_b) v(q0) v(q7)
destroy all

* IDLE AT 1 GHZ
alterparam per = 1n
alterparam we_on = 0
reset
tran 19.7p 19.38n
wrdata word_idle.txt v(clk) v(p7) v(pn7) i(vword) i(vclk_drive) i(vclk_spare) i(vwe_drive) i(vwe_spare)
destroy all

* PIN SLEWS
* CLK rises at 0.5 ns and WE rises at 0.2 ns and falls at 0.8 ns, at the
* sources, in a run with a fine step, because the pattern runs' time points
* are too sparse for a 20% to 80% slew.
alterparam per = 1n
alterparam t0 = 500p
alterparam we_on = 1
alterparam we_up = 200p
alterparam we_down = 800p
reset
tran 1p 1.2n
let low = 0.2*v(vdd_word)[0]
let high = 0.8*v(vdd_word)[0]
meas tran slew_clk_low when v(clk)=$&low rise=1
meas tran slew_clk_high when v(clk)=$&high rise=1
meas tran slew_we_low when v(we)=$&low rise=1
meas tran slew_we_high when v(we)=$&high rise=1
meas tran slew_we_high_down when v(we)=$&high fall=1
meas tran slew_we_low_down when v(we)=$&low fall=1
let clk_rise = slew_clk_high - slew_clk_low
let we_rise = slew_we_high - slew_we_low
let we_fall = slew_we_low_down - slew_we_high_down
echo "clk_rise we_rise we_fall" > word_slews.txt
echo "$&clk_rise $&we_rise $&we_fall" >> word_slews.txt
destroy all
alterparam we_up = 125p
alterparam we_down = 1

* SETUP AND HOLD OF WE
* One write at the third edge of CLK, at 2.5 ns at the source, after the data
* has changed, so that every bit flips and bit 7 falls. WE rises (setup) or
* falls (hold) at an offset from that edge at the sources, and a write passes
* when every bit ends within 10% of its rail and CLK to Q of bit 7 is at most
* 1.1 times that of the run at the passing end, which goes first. The lead at
* the generator's pins is written for every run, and eleven halvings narrow
* the offset after both ends have been run.
alterparam per = 1n
alterparam t0 = 500p
alterparam we_on = 1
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
  repeat 13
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
      alterparam we_up = $&at
      alterparam we_down = 1
    else
      let at = 2.485e-9 + ($offset)
      alterparam we_up = 125p
      alterparam we_down = $&at
    end
    reset
    tran 9.7p 3.4n
    let full = 0.9*v(vdd_word)[0]
    let none = 0.1*v(vdd_word)[0]
    let half = 0.5*v(vdd_word)[0]
    let last = length(time) - 1
    let q0_end = v(q0)[last]
    let q1_end = v(q1)[last]
    let q2_end = v(q2)[last]
    let q3_end = v(q3)[last]
    let q4_end = v(q4)[last]
    let q5_end = v(q5)[last]
    let q6_end = v(q6)[last]
    let q7_end = v(q7)[last]
    let written = (q0_end gt full) * (q1_end lt none) * (q2_end gt full) * (q3_end lt none) * (q4_end gt full) * (q5_end lt none) * (q6_end gt full) * (q7_end lt none)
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
    let passed = written * (delay le 1.1*$reference)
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
alterparam we_up = 125p
alterparam we_down = 1

* SPARE BIT
* The word stays idle (its first edge is a second away). The spare bit's
* overlap keeps bit 7's leading edges and skews, and the trailing edges move
* with it.
let lead = ($p_rise + $pn_fall + abs($p_rise - $pn_fall))/2
let end = ($p_fall + $pn_rise - abs($p_fall - $pn_rise))/2
let offset_pa = $p_rise - lead
let offset_pc = $pn_fall - lead
let offset_pb = $p_fall - end
let offset_pd = $pn_rise - end
let shortened = (end - lead)/1.3
set margin_width = "$&shortened"
alterparam t0 = 1
alterparam we_on = 0
alterparam x_start = 500p
alterparam x_pa = $&offset_pa
alterparam x_pb = $&offset_pb
alterparam x_pc = $&offset_pc
alterparam x_pd = $&offset_pd
alterparam x_tpr = $p_up
alterparam x_tpf = $p_down
alterparam x_tnf = $pn_down
alterparam x_tnr = $pn_up

* LEAST PULSE
* For each data level, the first two runs test the ends of the bracket, then
* twelve halvings narrow it to 0.1 ps.
echo "data overlap written" > word_least.txt
foreach level 1 0
  alterparam x_data = $level
  set shortest = 1e-12
  set longest = 4e-10
  set step = 0
  repeat 14
    if $step eq 0
      set width = $shortest
    else
      if $step eq 1
        set width = $longest
      else
        let middle = ($shortest + $longest)/2
        set width = "$&middle"
      end
    end
    alterparam x_w = $width
    reset
    tran 9.7p 2.5n
    let target = $level
    let settled = v(qx)[length(v(qx))-1]
    let written = (settled gt 0.5*v(vdd_aux)[0]) eq target
    echo "$level $width $&written" >> word_least.txt
    if $step gt 1
      if written
        set longest = $width
      else
        set shortest = $width
      end
    end
    let next = $step + 1
    set step = "$&next"
    destroy all
  end
end

* LARGEST LOAD ON Q
* The spare bit gets an overlap of bit 7's on write 9 over 1.3, and the load on
* its Q is bisected between 0.5 fF and 40 fF for each data level, with ten
* halvings after both ends.
alterparam x_w = $margin_width
echo "width $margin_width" > word_load.txt
echo "data load written" >> word_load.txt
foreach level 1 0
  alterparam x_data = $level
  set lightest = 0.5e-15
  set heaviest = 40e-15
  set step = 0
  repeat 12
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
    alterparam x_load = $load
    reset
    tran 9.7p 2.5n
    let target = $level
    let settled = v(qx)[length(v(qx))-1]
    let written = (settled gt 0.5*v(vdd_aux)[0]) eq target
    echo "$level $load $&written" >> word_load.txt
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
.endc

.end
