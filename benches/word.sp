enlat word: enlat_pgen and eight enlat_bit on the Metal3 word line

.include word_circuit.inc

.control
.include word_pulse.inc

* LEAST PULSE
* For each data level, the first two runs test the ends of the bracket, then
* ten halvings narrow it to 0.4 ps.
echo "data overlap start written" > word_least.txt
foreach level 1 0
  set shortest = 1e-12
  set longest = 4e-10
  set step = 0
  repeat 12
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
    .include word_spare_run.inc
    echo "$level $width $&start $&written" >> word_least.txt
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

.endc

.end
