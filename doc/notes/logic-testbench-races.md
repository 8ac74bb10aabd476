# Testbench races in the behavioural loop

Three faults of the first behavioural loop testbench hid the logic's behaviour.

The divider model started its first run from a release time of zero, because its wait on restart resumed before the block that records the release time. The run now waits one picosecond after the release. A restart pulse can also fall inside a long wait, so the pulse is counted on its own edge and ends the run.

The modulator output stayed unknown, because rst_n started at 0 through a declaration and no falling edge reached the asynchronous resets of the divider domain, which had no clock in reset. The testbench now drives rst_n from unknown to 0 after 10 ps.

The first closed-loop word step showed a ramp of 4 eighths a cycle in e. The model's DCO frequency had been written as a function of the word, so the word write itself retuned the DCO. The free-running frequency is now fixed at the start of the run.
