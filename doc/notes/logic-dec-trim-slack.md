# Trim verify path from dec missed setup at the slow corner

The first run of the controller through the stock flow closed with a worst setup slack of -1.30 ns at the slow library corner, on the paths from dec into the six trim registers. dec is taken 1.2 ns ahead of ready, as the comparator gives it at fast_hot, and the verify step added dec to its count of ones, compared the sum with 9 and 2 and stepped the trim up or down behind it, about 2.6 ns of gates at the slow corner. The other paths from dec, into the raw code, the count of ones and the connect registers, had 0.17 to 0.44 ns to spare.

The sequencer now forms the next trim for both values of the decision, from the count of ones before it (8 or more ones step up when dec is 1, 9 or more when it is 0, and 1 or fewer and 2 or fewer step down), and dec only selects between the two. Written as a plain select, synthesis still merged dec into the compare and the step (-0.16 ns), so the two candidates are marked keep, which holds them as nets of their own. The flow then closed with 0.14 ns at the slow corner and 0.17 ns at the fast one, with no routing violation.

The select is the same function for every reachable count, which stays at 11 or below, and the logic test and the connect-edge bench give the same outputs as before at every half nanosecond, through trim searches that step the trim. adc_dc at typical with this sequencer and the registered connects wrote the same record as the controller before both, line for line.
