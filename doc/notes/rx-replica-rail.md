# Receiver replica rail

The rail that feeds the replica's top through the tap resistor is held at vref by a PMOS pass device. The first cut had a 20u/0.13u pass device (four fingers), and in a DC hand run of that uncommitted cut at tt, code 48 and 50 ohm on zq (schematic), the amplifier's output sat at 0.24 V with the rail at 0.545 V instead of 0.6 V. The pass device could not carry the 2 mA of the replica and rext with its gate pulled that far down, so the loop had run out of range, and the top sat at 0.186 V.

The pass device is now 60u/0.13u (twelve fingers). The same hand run on the replica of commit 1835d14 gives a rail of 0.588 V with the amplifier's output at 0.47 V, and at code 53 the output sits at 0.33 V at ss_cold, 0.36 V at ss_hot, 0.47 V at tt and 0.57 V at ff_cold, every one clear of the 0.2 V or so that the tail needs. The rail stays 2 to 3 % under vref because of the loop's finite gain, which does no harm, because vhalf divides the replica's top itself.

The first cut also had a 1 pF compensation capacitor, which the amplifier's 20 uA tail slewed for about 50 ns after en, nearly all of the 8 word clocks (53 ns) before the search. At 0.5 pF the top reaches its level within 30 ns of en at tt in a transient hand run, with no ringing after a code step.
