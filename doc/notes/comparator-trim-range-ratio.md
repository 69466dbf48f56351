# Comparator trim range still short at slow_cold

A capacitive trim moves the threshold by the capacitance ratio times I/gm of the input pair, so its step follows the corner. In comparator_block the step is 0.154 mV at slow_cold and 0.247 mV at fast_hot, a ratio of 1.6, and with the unit sized to keep fast_hot under 0.25 mV the slow_cold range is -4.83 to +4.41 mV against the pair's 3 sigma offset of about 5.4 mV. Runs at typ split the ratio into temperature (0.164 mV at 0 C, 0.193 mV at 70 C), process (0.158 mV at ss, 0.187 mV at ff, both at 27 C and 1.2 V) and supply (0.175 mV at 1.2 V, 0.183 mV at 1.32 V). A pair of the same area in deeper weak inversion (48/0.25 um) moved the ratio only to 1.57, and a lower tail current did not move it. Closing the gap needs a trim whose step does not scale with I/gm, for example a current from the bias block switched onto the integration nodes, or a larger pair with its kickback neutralised.
