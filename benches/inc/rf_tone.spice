* RF source for the chain benches: a tone of peak differential EMF {vemf} at {frf} from two
* 100 ohm sources in antiphase (200 ohm differential), AC-coupled by 100 pF a side
* (1.8 ohm at 880 MHz). AC 1 V differential for the input-match analysis.
Vrfp srp 0 dc 0 sin(0 {vemf/2} {frf} 0 0 0) ac 0.5 0
Vrfn srn 0 dc 0 sin(0 {vemf/2} {frf} 0 0 180) ac 0.5 180
Rsp srp rp1 100
Rsn srn rn1 100
Cap rp1 rfp 100p
Can rn1 rfn 100p
