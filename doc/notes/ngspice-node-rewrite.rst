Supply port floating on a long instance line
============================================

odec_caldrv has 111 ports, and its VDD port was the 110th. In a deck that defines ``.param vdd``, ngspice 45
rewrote that node name on the instance line to ``{vdd}``, so the drivers' supply became a floating node
inside the subcircuit and the block failed without any error message. The same happens to any node name
that matches a parameter and stands past about the 100th node of an instance line.

The supplies and bias inputs of odec_caldrv and odec_core now come first in their port lists.
