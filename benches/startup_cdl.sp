KURAS startup_cdl: the startup bench with Cdl 1 nF, the largest of the specification

* For the controller's start-up counts (make startup-record): the power-up of x1 and x1000 must be
* timed with the largest Cdl, while the startup rows keep the startup bench's 100 pF. This
* parameter line follows the body's own, and ngspice takes the later definition.
.include benches/startup_body.sp
.param cdl=1n

* With 1 nF, x1 at 10 % leaves the gate at VDD until WE has come down from the ramp (about 70 us),
* and at the release ngspice stopped with NaN at tt and fast (the kit's PSP model at a diverged
* Newton iterate, as on the supply ramp). A tighter truncation-error bound lets it through.
.option trtol=1

.end
