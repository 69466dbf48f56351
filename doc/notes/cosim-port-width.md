# Logic outputs stuck at zero through d_cosim

The first whole-converter run kept every logic output at 0 V, so nothing was sampled or converted. d_cosim's Icarus shim passes only the first 32 bits of a port and orders the bits of a vector port from the most significant, so a 56-bit output vector reached ngspice shifted and cut. rtl/cosim.sv now has one port a bit, in the order of the deck's nodes, and ngspice still sees one input and one output vector. A short deck that bridged every output and read them at one time showed each bit on its own node.
