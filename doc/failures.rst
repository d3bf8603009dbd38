Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

Whole-circuit operating point fell back to a transient operating point
  The first assembly of the macro ran the transfer bench with every operating point failing
  gmin and source stepping, so ngspice fell back to a transient operating point and the three
  nested loops (control, WE, regulated cascode) had not settled when it stopped. The errors read
  up to thousands of percent and each point took about 40 s.
