signal and replica chains with a dc input equal to the reference: gain ratio at each compare edge
.include chains.inc

* input 0.25 V, equal to the reference
vip ip_src 0 {cm + 0.125}
vin in_src 0 {cm - 0.125}

.end
