* VDD ramp from 0 in 20 us, for the power-up benches
* VDD's ramp is written as 400 straight pieces of 50 ns, the same waveform as one piece, so that
* the simulator's step stays at 50 ns or below until the supply is up. With one piece ngspice
* took steps of 0.2 to 0.5 us near VDD = 1.3 V and stopped with NaN in its solution (timestep
* too small at VWE_SET or IBIAS), with the sparse and the KLU solver alike; the cause is open
* on the design failures page. The list below was written by a Python loop: for i = 0 to 400,
* the point i*50 ns and {vdd*i/400} with i/400 to four places.
vdd vdd 0 dc {vdd} pwl(
+ 0n {vdd*0.0000} 50n {vdd*0.0025} 100n {vdd*0.0050} 150n {vdd*0.0075} 200n {vdd*0.0100} 250n
+ {vdd*0.0125} 300n {vdd*0.0150} 350n {vdd*0.0175} 400n {vdd*0.0200} 450n {vdd*0.0225} 500n
+ {vdd*0.0250} 550n {vdd*0.0275} 600n {vdd*0.0300} 650n {vdd*0.0325} 700n {vdd*0.0350} 750n
+ {vdd*0.0375} 800n {vdd*0.0400} 850n {vdd*0.0425} 900n {vdd*0.0450} 950n {vdd*0.0475} 1000n
+ {vdd*0.0500} 1050n {vdd*0.0525} 1100n {vdd*0.0550} 1150n {vdd*0.0575} 1200n {vdd*0.0600} 1250n
+ {vdd*0.0625} 1300n {vdd*0.0650} 1350n {vdd*0.0675} 1400n {vdd*0.0700} 1450n {vdd*0.0725} 1500n
+ {vdd*0.0750} 1550n {vdd*0.0775} 1600n {vdd*0.0800} 1650n {vdd*0.0825} 1700n {vdd*0.0850} 1750n
+ {vdd*0.0875} 1800n {vdd*0.0900} 1850n {vdd*0.0925} 1900n {vdd*0.0950} 1950n {vdd*0.0975} 2000n
+ {vdd*0.1000} 2050n {vdd*0.1025} 2100n {vdd*0.1050} 2150n {vdd*0.1075} 2200n {vdd*0.1100} 2250n
+ {vdd*0.1125} 2300n {vdd*0.1150} 2350n {vdd*0.1175} 2400n {vdd*0.1200} 2450n {vdd*0.1225} 2500n
+ {vdd*0.1250} 2550n {vdd*0.1275} 2600n {vdd*0.1300} 2650n {vdd*0.1325} 2700n {vdd*0.1350} 2750n
+ {vdd*0.1375} 2800n {vdd*0.1400} 2850n {vdd*0.1425} 2900n {vdd*0.1450} 2950n {vdd*0.1475} 3000n
+ {vdd*0.1500} 3050n {vdd*0.1525} 3100n {vdd*0.1550} 3150n {vdd*0.1575} 3200n {vdd*0.1600} 3250n
+ {vdd*0.1625} 3300n {vdd*0.1650} 3350n {vdd*0.1675} 3400n {vdd*0.1700} 3450n {vdd*0.1725} 3500n
+ {vdd*0.1750} 3550n {vdd*0.1775} 3600n {vdd*0.1800} 3650n {vdd*0.1825} 3700n {vdd*0.1850} 3750n
+ {vdd*0.1875} 3800n {vdd*0.1900} 3850n {vdd*0.1925} 3900n {vdd*0.1950} 3950n {vdd*0.1975} 4000n
+ {vdd*0.2000} 4050n {vdd*0.2025} 4100n {vdd*0.2050} 4150n {vdd*0.2075} 4200n {vdd*0.2100} 4250n
+ {vdd*0.2125} 4300n {vdd*0.2150} 4350n {vdd*0.2175} 4400n {vdd*0.2200} 4450n {vdd*0.2225} 4500n
+ {vdd*0.2250} 4550n {vdd*0.2275} 4600n {vdd*0.2300} 4650n {vdd*0.2325} 4700n {vdd*0.2350} 4750n
+ {vdd*0.2375} 4800n {vdd*0.2400} 4850n {vdd*0.2425} 4900n {vdd*0.2450} 4950n {vdd*0.2475} 5000n
+ {vdd*0.2500} 5050n {vdd*0.2525} 5100n {vdd*0.2550} 5150n {vdd*0.2575} 5200n {vdd*0.2600} 5250n
+ {vdd*0.2625} 5300n {vdd*0.2650} 5350n {vdd*0.2675} 5400n {vdd*0.2700} 5450n {vdd*0.2725} 5500n
+ {vdd*0.2750} 5550n {vdd*0.2775} 5600n {vdd*0.2800} 5650n {vdd*0.2825} 5700n {vdd*0.2850} 5750n
+ {vdd*0.2875} 5800n {vdd*0.2900} 5850n {vdd*0.2925} 5900n {vdd*0.2950} 5950n {vdd*0.2975} 6000n
+ {vdd*0.3000} 6050n {vdd*0.3025} 6100n {vdd*0.3050} 6150n {vdd*0.3075} 6200n {vdd*0.3100} 6250n
+ {vdd*0.3125} 6300n {vdd*0.3150} 6350n {vdd*0.3175} 6400n {vdd*0.3200} 6450n {vdd*0.3225} 6500n
+ {vdd*0.3250} 6550n {vdd*0.3275} 6600n {vdd*0.3300} 6650n {vdd*0.3325} 6700n {vdd*0.3350} 6750n
+ {vdd*0.3375} 6800n {vdd*0.3400} 6850n {vdd*0.3425} 6900n {vdd*0.3450} 6950n {vdd*0.3475} 7000n
+ {vdd*0.3500} 7050n {vdd*0.3525} 7100n {vdd*0.3550} 7150n {vdd*0.3575} 7200n {vdd*0.3600} 7250n
+ {vdd*0.3625} 7300n {vdd*0.3650} 7350n {vdd*0.3675} 7400n {vdd*0.3700} 7450n {vdd*0.3725} 7500n
+ {vdd*0.3750} 7550n {vdd*0.3775} 7600n {vdd*0.3800} 7650n {vdd*0.3825} 7700n {vdd*0.3850} 7750n
+ {vdd*0.3875} 7800n {vdd*0.3900} 7850n {vdd*0.3925} 7900n {vdd*0.3950} 7950n {vdd*0.3975} 8000n
+ {vdd*0.4000} 8050n {vdd*0.4025} 8100n {vdd*0.4050} 8150n {vdd*0.4075} 8200n {vdd*0.4100} 8250n
+ {vdd*0.4125} 8300n {vdd*0.4150} 8350n {vdd*0.4175} 8400n {vdd*0.4200} 8450n {vdd*0.4225} 8500n
+ {vdd*0.4250} 8550n {vdd*0.4275} 8600n {vdd*0.4300} 8650n {vdd*0.4325} 8700n {vdd*0.4350} 8750n
+ {vdd*0.4375} 8800n {vdd*0.4400} 8850n {vdd*0.4425} 8900n {vdd*0.4450} 8950n {vdd*0.4475} 9000n
+ {vdd*0.4500} 9050n {vdd*0.4525} 9100n {vdd*0.4550} 9150n {vdd*0.4575} 9200n {vdd*0.4600} 9250n
+ {vdd*0.4625} 9300n {vdd*0.4650} 9350n {vdd*0.4675} 9400n {vdd*0.4700} 9450n {vdd*0.4725} 9500n
+ {vdd*0.4750} 9550n {vdd*0.4775} 9600n {vdd*0.4800} 9650n {vdd*0.4825} 9700n {vdd*0.4850} 9750n
+ {vdd*0.4875} 9800n {vdd*0.4900} 9850n {vdd*0.4925} 9900n {vdd*0.4950} 9950n {vdd*0.4975} 10000n
+ {vdd*0.5000} 10050n {vdd*0.5025} 10100n {vdd*0.5050} 10150n {vdd*0.5075} 10200n {vdd*0.5100}
+ 10250n {vdd*0.5125} 10300n {vdd*0.5150} 10350n {vdd*0.5175} 10400n {vdd*0.5200} 10450n
+ {vdd*0.5225} 10500n {vdd*0.5250} 10550n {vdd*0.5275} 10600n {vdd*0.5300} 10650n {vdd*0.5325}
+ 10700n {vdd*0.5350} 10750n {vdd*0.5375} 10800n {vdd*0.5400} 10850n {vdd*0.5425} 10900n
+ {vdd*0.5450} 10950n {vdd*0.5475} 11000n {vdd*0.5500} 11050n {vdd*0.5525} 11100n {vdd*0.5550}
+ 11150n {vdd*0.5575} 11200n {vdd*0.5600} 11250n {vdd*0.5625} 11300n {vdd*0.5650} 11350n
+ {vdd*0.5675} 11400n {vdd*0.5700} 11450n {vdd*0.5725} 11500n {vdd*0.5750} 11550n {vdd*0.5775}
+ 11600n {vdd*0.5800} 11650n {vdd*0.5825} 11700n {vdd*0.5850} 11750n {vdd*0.5875} 11800n
+ {vdd*0.5900} 11850n {vdd*0.5925} 11900n {vdd*0.5950} 11950n {vdd*0.5975} 12000n {vdd*0.6000}
+ 12050n {vdd*0.6025} 12100n {vdd*0.6050} 12150n {vdd*0.6075} 12200n {vdd*0.6100} 12250n
+ {vdd*0.6125} 12300n {vdd*0.6150} 12350n {vdd*0.6175} 12400n {vdd*0.6200} 12450n {vdd*0.6225}
+ 12500n {vdd*0.6250} 12550n {vdd*0.6275} 12600n {vdd*0.6300} 12650n {vdd*0.6325} 12700n
+ {vdd*0.6350} 12750n {vdd*0.6375} 12800n {vdd*0.6400} 12850n {vdd*0.6425} 12900n {vdd*0.6450}
+ 12950n {vdd*0.6475} 13000n {vdd*0.6500} 13050n {vdd*0.6525} 13100n {vdd*0.6550} 13150n
+ {vdd*0.6575} 13200n {vdd*0.6600} 13250n {vdd*0.6625} 13300n {vdd*0.6650} 13350n {vdd*0.6675}
+ 13400n {vdd*0.6700} 13450n {vdd*0.6725} 13500n {vdd*0.6750} 13550n {vdd*0.6775} 13600n
+ {vdd*0.6800} 13650n {vdd*0.6825} 13700n {vdd*0.6850} 13750n {vdd*0.6875} 13800n {vdd*0.6900}
+ 13850n {vdd*0.6925} 13900n {vdd*0.6950} 13950n {vdd*0.6975} 14000n {vdd*0.7000} 14050n
+ {vdd*0.7025} 14100n {vdd*0.7050} 14150n {vdd*0.7075} 14200n {vdd*0.7100} 14250n {vdd*0.7125}
+ 14300n {vdd*0.7150} 14350n {vdd*0.7175} 14400n {vdd*0.7200} 14450n {vdd*0.7225} 14500n
+ {vdd*0.7250} 14550n {vdd*0.7275} 14600n {vdd*0.7300} 14650n {vdd*0.7325} 14700n {vdd*0.7350}
+ 14750n {vdd*0.7375} 14800n {vdd*0.7400} 14850n {vdd*0.7425} 14900n {vdd*0.7450} 14950n
+ {vdd*0.7475} 15000n {vdd*0.7500} 15050n {vdd*0.7525} 15100n {vdd*0.7550} 15150n {vdd*0.7575}
+ 15200n {vdd*0.7600} 15250n {vdd*0.7625} 15300n {vdd*0.7650} 15350n {vdd*0.7675} 15400n
+ {vdd*0.7700} 15450n {vdd*0.7725} 15500n {vdd*0.7750} 15550n {vdd*0.7775} 15600n {vdd*0.7800}
+ 15650n {vdd*0.7825} 15700n {vdd*0.7850} 15750n {vdd*0.7875} 15800n {vdd*0.7900} 15850n
+ {vdd*0.7925} 15900n {vdd*0.7950} 15950n {vdd*0.7975} 16000n {vdd*0.8000} 16050n {vdd*0.8025}
+ 16100n {vdd*0.8050} 16150n {vdd*0.8075} 16200n {vdd*0.8100} 16250n {vdd*0.8125} 16300n
+ {vdd*0.8150} 16350n {vdd*0.8175} 16400n {vdd*0.8200} 16450n {vdd*0.8225} 16500n {vdd*0.8250}
+ 16550n {vdd*0.8275} 16600n {vdd*0.8300} 16650n {vdd*0.8325} 16700n {vdd*0.8350} 16750n
+ {vdd*0.8375} 16800n {vdd*0.8400} 16850n {vdd*0.8425} 16900n {vdd*0.8450} 16950n {vdd*0.8475}
+ 17000n {vdd*0.8500} 17050n {vdd*0.8525} 17100n {vdd*0.8550} 17150n {vdd*0.8575} 17200n
+ {vdd*0.8600} 17250n {vdd*0.8625} 17300n {vdd*0.8650} 17350n {vdd*0.8675} 17400n {vdd*0.8700}
+ 17450n {vdd*0.8725} 17500n {vdd*0.8750} 17550n {vdd*0.8775} 17600n {vdd*0.8800} 17650n
+ {vdd*0.8825} 17700n {vdd*0.8850} 17750n {vdd*0.8875} 17800n {vdd*0.8900} 17850n {vdd*0.8925}
+ 17900n {vdd*0.8950} 17950n {vdd*0.8975} 18000n {vdd*0.9000} 18050n {vdd*0.9025} 18100n
+ {vdd*0.9050} 18150n {vdd*0.9075} 18200n {vdd*0.9100} 18250n {vdd*0.9125} 18300n {vdd*0.9150}
+ 18350n {vdd*0.9175} 18400n {vdd*0.9200} 18450n {vdd*0.9225} 18500n {vdd*0.9250} 18550n
+ {vdd*0.9275} 18600n {vdd*0.9300} 18650n {vdd*0.9325} 18700n {vdd*0.9350} 18750n {vdd*0.9375}
+ 18800n {vdd*0.9400} 18850n {vdd*0.9425} 18900n {vdd*0.9450} 18950n {vdd*0.9475} 19000n
+ {vdd*0.9500} 19050n {vdd*0.9525} 19100n {vdd*0.9550} 19150n {vdd*0.9575} 19200n {vdd*0.9600}
+ 19250n {vdd*0.9625} 19300n {vdd*0.9650} 19350n {vdd*0.9675} 19400n {vdd*0.9700} 19450n
+ {vdd*0.9725} 19500n {vdd*0.9750} 19550n {vdd*0.9775} 19600n {vdd*0.9800} 19650n {vdd*0.9825}
+ 19700n {vdd*0.9850} 19750n {vdd*0.9875} 19800n {vdd*0.9900} 19850n {vdd*0.9925} 19900n
+ {vdd*0.9950} 19950n {vdd*0.9975} 20000n {vdd*1.0000}
+ )
