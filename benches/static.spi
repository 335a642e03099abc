* Kasor with steady supplies and its code set from the bench, for searches and sweeps

* supplies, with an AC tone for the supply rejection runs
vrgc_src vdd_rgc 0 dc {vdd} ac {supply_tone}
vgain_src vdd_gain 0 dc {vdd} ac {supply_tone}
vlim_src vdd_lim 0 dc {vdd} ac {supply_tone}
vaux_src vdd_aux 0 dc {vdd} ac {supply_tone}
vdig_src vdd_dig 0 dc {vdd}
vgnd_src vss 0 dc 0 ac {ground_tone}

* the light's current in the dark
idark pd_junction 0 dc 0 ac {input_tone}

.include front.spi
.include codes.spi
