* tc_broken_model    a device with no model
.subckt tc_broken_model VDD VSS
X1 VDD VSS VSS VSS no_such_device w=1u l=1u
.ends tc_broken_model
