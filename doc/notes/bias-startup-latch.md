# Bias start-up latch that never fired

The first start-up circuit was a latch. A PMOS copy of the core current pulled a sense node up, an inverter turned that into a kick signal, and the kick drove an NMOS that pulled vp low and a weak pull-down that held the sense node low until the core ran. With a 1 us supply ramp at tt the core stayed at 7 nA.

The inverter PMOS was a pfet_01v8 at L = 1, whose threshold in these models is close to 1 V. The sense node was coupled up with the supply while the kick node could not rise, so the latch settled in the wrong state before the supply was high enough to turn its PMOS on.

We replaced the latch with diode-connected nfet_01v8_lvt devices from vp (MS1 to vn, MS2 to vcas). They conduct only while vp sits near the supply, which is true only while the core is off, and they are off or reverse biased once it runs, so no static current is left. The core now starts at both ramps (1 us and 100 us) at every corner.
