* Bench clock: 1.76 GHz, 0.6 to 1.2 V a side (0.6 V pk-pk), 40 ps edges, 50 ohm a side.
.param tck = {1/1.76e9}
Vckp ckp_s 0 pulse(0.6 1.2 0 40p 40p {tck/2-40p} {tck})
Vckn ckn_s 0 pulse(0.6 1.2 {tck/2} 40p 40p {tck/2-40p} {tck})
Rckp ckp_s ckp 50
Rckn ckn_s ckn 50
