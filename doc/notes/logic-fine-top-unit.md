# Fine unit 127 never switched on

The fine code was 7 bits and the thermometer turned on units below the code, so code 127 left unit 127 off and the top of the fine range was never reached. The code, the FINE register field and the fine_code debug port are now 8 bits for codes 0 to 128, and the integrator clamps at 128. A FINE write above 128 is taken as 128. fine_code bit 7 was added at the top of the co-simulation output vector (dout[180]) so that the other bits keep their places.
