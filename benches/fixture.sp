* KURAS bench fixture: set points, range-bit inputs, pads and the ADC node

* set points through 10 k; VRE_SET rides on VWE_SET, so a sweep of vwe keeps the cell at 0.5 V
vwe we_src 0 {vwe}
rwe we_src vwe_set 10k
vre re_src we_src 0.5
rre re_src vre_set 10k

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
