# IchL high by 17% after its enable

In the first switching run at fast_hot, IchL came on at 1490 nA and was still 1393 nA after 385 ns, against 1272 nA at dc, and IchS started 2% low. The drain of the IchL mirror swings by about 0.25 V when the leg is enabled, and with 2 um gates over 120 um2 this pulled pbias down by 3 mV, which recovers only with the reference's 1 us time constant. The core and IchS mirrors now use l = 1 um, the IchL mirror l = 0.5 um, and pcascode has 0.5 pF, which leaves IchL about 3% high over Tc at typical.
