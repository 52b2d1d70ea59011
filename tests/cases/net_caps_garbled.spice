* net_caps garbled: a wiring capacitor with no value
Cw0 GPP
