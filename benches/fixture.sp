* KURAS bench fixture: supplies, bias input, set points, pads and the ADC node

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* bias input, 5 uA with its source impedance
iib vdd ibias 5u
rib vdd ibias 10meg
cib vdd ibias 1p

* set points through 10 k
vre re_src 0 {vwe + 0.5}
rre re_src vre_set 10k
vwe we_src 0 {vwe}
rwe we_src vwe_set 10k

* range bits through 1 k
rr0 r0_src rng0 1k
rr1 r1_src rng1 1k

* pads
cce ce 0 2p
cre re 0 2p
cwe we 0 2p

* ADC input node; its resistor is kept out of .noise, because it belongs to the ADC
vadc adc_src 0 2.6
radc adc_src adc 1k noisy=0
cadc adc 0 1p
vout adc iout 0
