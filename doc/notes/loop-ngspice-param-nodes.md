# Supply net named like a parameter

The first whole-loop decks left the DCO without a supply. On an instance line with more than 99 nodes, ngspice 45 puts the value of a .param in place of a node name that matches it, and the dco instance has 145 nodes with its supply at position 144. The corner header defines vdd as a parameter, so the net vdd became a node named 0.7. The top level now names its supply net vdda (found first in the DCO bench, see the DCO notes).
