# Large bits light after the bus switches were widened

With the bus switches of bits 8, 7 and 6 at 2.4, 1.2 and 0.6 um, dac_steps read each large bit's step against the sum of the steps below it and the half bit. The carry into bit 8 was 0.385, 0.430 and 0.372 LSB short at typ, slow_cold and fast_hot, into bit 7 0.363, 0.406 and 0.296 LSB short and into bit 6 0.180, 0.187 and 0.243 LSB short, while every carry from bit 5 down stayed within 0.14 LSB. Before the change the worst bit or carry error was 0.17 to 0.28 LSB. The shortfall hardly moves with the corner, although the switches' channel charge at fast_hot is about three times that at slow_cold, so it more likely comes from the capacitance that the wider switches hang on the charged plates, which take charge from the sampled node that they land on, than from their turn-off charge. No run separated the two. It comes to about 0.6 LSB per um of added bus switch in each of the three bits.

Bits 8, 7 and 6 now hold 1.15, 0.55 and 0.2 units more, the values that bring the mean over the three corners of all three carries to zero at once. The three bits are trimmed together so that no carry is traded for another, and bit 8 is not trimmed against binary alone. dac_steps then gives carries into bits 8, 7 and 6 within 0.075 LSB at every corner, and a worst bit or carry error of 0.034, 0.140 and 0.132 LSB at typ, slow_cold and fast_hot, the last two set by bits 4 and 5 (signoff sim of benches/blocks.toml at each corner).
