signal and replica chains with an input alternating between plus and minus full scale: gain ratio at each compare edge
.include chains.inc

* input 0.25 V, its sign changing every sample while the sampler holds
vip ip_src 0 pulse({cm + 0.125} {cm - 0.125} 1n 0.5n 0.5n 3.5n 8n)
vin in_src 0 pulse({cm - 0.125} {cm + 0.125} 1n 0.5n 0.5n 3.5n 8n)

.end
