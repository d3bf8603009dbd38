KURAS startup: power-up in every range at full scale and 10 %, and an open cell that is connected

* The deck's body is shared with startup_cdl, which runs it with Cdl 1 nF for the controller's
* start-up counts; here Cdl is the body's 100 pF.
.include benches/startup_body.sp

.end
