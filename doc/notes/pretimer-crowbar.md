Pretimer over its power budget at fast_hot

The first precharge_block run at fast_hot gave 0.41 uW for the pretimer against about 0.2 uW. Binning the supply charge showed 255 fC in the 20 ns where the blanking ramp crossed its inverter (77 uA peak), more at the comparator output gate, and about 100 fC at each logic event. The inverter on the blanking ramp and the NAND input on trip_b are now starved (0.15/0.5 um), and the logic is at minimum width, which gives 0.21 uW at fast_hot and 0.14 uW at typ.
