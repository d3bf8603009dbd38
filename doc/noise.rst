Noise
=====

The specification's stretch row holds the input-referred noise at 100 nA in x1 (Rs 1 kohm,
Cdl 1 nF) to 15 pA rms from 0.1 Hz to 1 kHz, from ``.noise``. The noise bench drives the sensor
as an AC current across Rct and reads the output current, so the figure includes the loops'
transfer. It also writes each device's integrated contribution, which ``make noise-record``
groups by block and device into ``doc/records/noise_contrib.csv`` (``kuras/noise.py``).

How noise reaches the output
----------------------------

Inside the WE loop's bandwidth WE follows VWE_SET plus the voltage noise of ``ota_we``, and RE
follows VRE_SET plus that of ``ota_ctrl``. That voltage lies across the cell, and at the top of
the band the double layer is the smallest impedance, so a white voltage noise v drives about
2 pi f Cdl v into WE. Integrated to 1 kHz this is

.. math::

   i_{rms} \approx 2 \pi C_{dl} v \sqrt{f_{max}^3 / 3} = 1.15 \times 10^{-4}\, v

so 100 nV/sqrt(Hz) costs about 11.5 pA. The band's noise is therefore set by the amplifiers'
noise between a few hundred hertz and 1 kHz, flicker included. The mirror adds its own current
noise, mostly from the drain-side segments of the x1 input and output stacks. The PI resistor's
noise sits on the gate and reaches the output only above the loop's crossover. The bench's 10 kohm
set-point resistors and Rct add about 2.8 pA. The sensor's own shot noise (5.7 pA at 100 nA) is
not a device of the circuit, so ``.noise`` leaves it out and the model adds it.

Contributions
-------------

From the run of ``make noise-record`` on the schematic blocks with the merged extracted mirror
(commit e1f804b, whose circuit is that of the CI run of 86bd83d, which printed the same totals),
in pA rms over the band. The model's split is from the model bench at tt
(``python3 -m kuras.noise model`` on its ``parameters.json``).

.. list-table::
   :header-rows: 1

   * - part
     - tt
     - slow
     - fast
     - model, tt
   * - ``ota_we``
     - 9.3
     - 8.8
     - 10.3
     - 9.1
   * - of which the input pair MP1, MP2
     - 7.7
     - 7.3
     - 8.5
     -
   * - of which the loads MN1, MN2
     - 5.2
     - 4.8
     - 5.7
     -
   * - of which the second stage and the PI resistors R0, R5
     - 0.8
     - 0.6
     - 1.2
     -
   * - ``ota_ctrl``
     - 5.1
     - 5.0
     - 5.4
     - 5.1
   * - mirror devices (x1 input and output stacks)
     - 7.1
     - 7.0
     - 7.1
     - 7.1
   * - regulated cascode, bias, range select
     - 0.1
     - 0.1
     - 0.2
     - 0.0
   * - set-point sources, Rct and Rs of the bench
     - 2.8
     - 2.7
     - 3.0
     -
   * - sensor shot noise
     -
     -
     -
     - 5.7
   * - total
     - 13.1
     - 12.6
     - 13.9
     - 13.8

The model's total includes the shot noise, and without it reads 12.6 pA at tt.

Budget
------

The mirror's 7 pA is set by the sizes that the sigma rows need and stays. With the bench's 3 pA,
15 pA leaves about 13 pA for both amplifiers, and the rework aimed at about 9 pA for ``ota_we`` and
7 pA for ``ota_ctrl`` at fast.

- ``ota_we`` runs its x1 first stage on a 1.92 uA tail, 480 nA in each of the 64 um input
  devices (eight fingers of 8 um by 10 um, 640 um2 each for flicker). A larger first-stage current
  raises the integrator's gm with it, so the PI was set again: R0 3 Mohm and R5 5 Mohm with a
  3.8 pF lag capacitor across R5, C0 97 pF in three units, and 20 pF from WE to VSS (see the WE
  loop on the datasheet and the design failures page).
- ``ota_ctrl`` has a 2,000 um2 NMOS pair at 3 uA a side (gm/ID 13) and 600 um2 PMOS loads at
  gm/ID 5, so the loads add about half of the pair's noise.

Before the rework the same bench gave 37.1, 34.5 and 42.3 pA, with ``ota_we``'s first stage at
26.5 pA and ``ota_ctrl`` at 22.5 pA.
