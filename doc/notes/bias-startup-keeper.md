# Start-up device left on after start-up

In the first version of the bias core the start-up node x stayed at 1.04 V after power-down was released, with vn settled at 0.47 V. The detector that pulls x low was 0.3u/0.13u, and at 0.47 V of gate drive it could not beat the keeper that pulls x high, so the start-up device kept injecting current into the core and every line current came out wrong. The detector is now 1u/0.5u, whose lower threshold turns it fully on at every corner, and the keeper is 0.15u/10u (about 0.1 uA). x now falls below 10 mV once the core runs. The case was found with a transient of the core with three loaded lines at tt, 1.2 V and 27 C.
