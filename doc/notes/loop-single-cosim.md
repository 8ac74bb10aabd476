# One d_cosim instance a run

The first behavioural stand-ins for the loop were small Verilog models of the DCO, TDC and divider, each in its own d_cosim instance beside the loop logic. ngspice 45 crashed while reading such a deck (a segmentation fault or a corrupted heap), with two Verilator libraries, two instances of one library, or an Icarus model beside a Verilator one. Icarus itself refuses a second instance ("This VVP simulation has already run and can not be reused"). Linking each library with only Cosim_setup exported did not help. Icarus through d_cosim also misreads ports wider than 32 bits.

The fix is one d_cosim instance a run, which the loop logic holds. The behavioural stand-ins are now built from XSPICE primitives (behavioural/blocks.sp): a d_osc at eight times the DCO frequency with a twisted ring of four flops, flop-based samples and Gray counter, and a loadable down counter.
