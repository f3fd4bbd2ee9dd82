* Bench clock: 1.76 GHz, 40 ps edges, 50 ohm a side. Low level 0.6 V, high level 0.6 V + ckpp
* (0.6 V pk-pk a side by default); CKP is above its mid level for duty x tck (0.5 by default)
* and CKN is its complement, so the differential's duty is the same. A deck or signoff's --at
* sets ckpp and duty; each pulse's flat top is the high time less one edge.
.param tck = {1/1.76e9}
.param duty = 0.5
.param ckpp = 0.6
Vckp ckp_s 0 pulse(0.6 {0.6+ckpp} 0 40p 40p {duty*tck-40p} {tck})
Vckn ckn_s 0 pulse(0.6 {0.6+ckpp} {duty*tck} 40p 40p {(1-duty)*tck-40p} {tck})
Rckp ckp_s ckp 50
Rckn ckn_s ckn 50
