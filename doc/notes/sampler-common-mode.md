# Sampler plates lost their common mode

The plate short of the first stage was first driven by a bootstrap that tracked the positive plate. At every closing that bootstrap lifted its own capacitor's bottom plate from ground to the plate voltage, and took about 15 fC from the plates for the parasitics of the boosted node. The plates and the gates G of the first hold float together during hold, so the charge moved their common mode: the plates fell from 0.6 V to 0.35 V, G from 0.15 V to -0.08 V, which opened the junctions of the reset switches and sent a 0.15 V common-mode step down the chain.

The short's bootstrap now tracks INP, which is driven, so no charge is taken from the floating plates. The short switch is as wide as each input switch (4 um): the channel charge it draws as it closes balances what the input switches leave as they open. In a two-chain run at tt (hand-written deck, ideal clock edges through kit buffers) the common mode of G in hold moved by 1.3 mV after the change.
