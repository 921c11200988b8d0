* control lines held low: untwisted, out of test mode, arbiters off

vtm ctl_tm 0 0
vte ctl_te 0 0
vtw1 ctl_tw1 0 0
vtw2 ctl_tw2 0 0
vtw3 ctl_tw3 0 0
vtw4 ctl_tw4 0 0
vae ctl_ae 0 0
