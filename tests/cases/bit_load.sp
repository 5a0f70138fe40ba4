enlat_bit alone, written by an ideal pulse into a load on Q, for the largest load measured apart from the word bench
.include extracted/enlat_bit.spice

* P crosses half of the supply rising at pr and falling at pf, PN falling at
* nf and rising at nr. up, down, fall and rise are the whole ramps of P
* rising, P falling, PN falling and PN rising. The bit is set to the
* complement of data before the pulse, and cq is the load on Q.
.param pr=0.5n pf=0.65n nf=0.5n nr=0.65n up=70p down=140p fall=90p rise=270p data=1 cq=2f
bp p 0 v = {vdd} * (max(0, min(1, (time - ({pr})) / ({up}) + 0.5))
+ - max(0, min(1, (time - ({pf})) / ({down}) + 0.5)))
bpn pn 0 v = {vdd} * (1 - max(0, min(1, (time - ({nf})) / ({fall}) + 0.5))
+ + max(0, min(1, (time - ({nr})) / ({rise}) + 0.5)))
vdd vdd 0 {vdd}
vdn dn 0 {(1-data)*vdd}
xbit dn p pn q vdd 0 enlat_bit
cload q 0 {cq}
.ic v(q)={(1-data)*vdd}
