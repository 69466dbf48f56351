# Comparator trim step spread too far over the corners

With cap_cmim integration capacitors the trim step was 0.21 mV at typ, 0.143 mV at slow_cold and 0.282 mV at fast_hot in comparator_block, so it left the 0.15 to 0.25 mV window at both ends. The trim is a ratio of MOS gate capacitance to the integration capacitance, and cap_cmim moves by 10% at the wcs and bcs corners against the gate oxide's 4%. The integration capacitors are now NMOS gate capacitors, which gave 0.154, 0.203 and 0.247 mV.
