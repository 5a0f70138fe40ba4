* SUPPLY AND DATA
vword vdd_word 0 {vdd}
vhigh dn_high 0 {vdd}
vlow dn_low 0 0

* GENERATOR AND LINES
* P and PN: 39 um of Metal3 at 0.2 um (0.088 ohm per square, 0.183 fF/um) as
* one pi section, with every bit at its far end
xgen clk we p_gen pn_gen vdd_word 0 enlat_pgen
rp p_gen p7 17.2
cp0 p_gen 0 3.57f
cp1 p7 0 3.57f
rpn pn_gen pn7 17.2
cpn0 pn_gen 0 3.57f
cpn1 pn7 0 3.57f

* BITS
* Odd bits hold 1 and take DN high, even bits the reverse, so a pulse flips
* every bit and bit 7 falls.
xbit0 dn_low p7 pn7 q0 vdd_word 0 enlat_bit
xbit1 dn_high p7 pn7 q1 vdd_word 0 enlat_bit
xbit2 dn_low p7 pn7 q2 vdd_word 0 enlat_bit
xbit3 dn_high p7 pn7 q3 vdd_word 0 enlat_bit
xbit4 dn_low p7 pn7 q4 vdd_word 0 enlat_bit
xbit5 dn_high p7 pn7 q5 vdd_word 0 enlat_bit
xbit6 dn_low p7 pn7 q6 vdd_word 0 enlat_bit
xbit7 dn_high p7 pn7 q7 vdd_word 0 enlat_bit
cq0 q0 0 2f
cq1 q1 0 2f
cq2 q2 0 2f
cq3 q3 0 2f
cq4 q4 0 2f
cq5 q5 0 2f
cq6 q6 0 2f
cq7 q7 0 2f
.ic v(q0)=0 v(q1)={vdd} v(q2)=0 v(q3)={vdd} v(q4)=0 v(q5)={vdd} v(q6)=0 v(q7)={vdd}
