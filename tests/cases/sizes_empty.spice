* Exact-size case: a ring as Magic writes it, with no device.
.subckt case_ring B
.ends
