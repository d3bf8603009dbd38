* small macro for the area generator

.subckt core VDD VSS INP OUT
+ SENSE
xamp VDD VSS INP OUT amp
xspare VDD VSS SENSE OUT amp
xbox VDD VSS INP SENSE blk
.ends core

.subckt top VDD VSS INP OUT
xcore0 VDD VSS INP OUT OUT core
xcore1 VDD VSS INP OUT OUT core
.ends top
