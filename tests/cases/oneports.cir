* Known networks for the model's parameter extraction (tests/modelfit.test),
* each driven alone by its own 1 V source at 5.5 GHz:
*   a: 2 ohm in series with 1 pF, to ground (a MIM)
*   b: 1 kohm in parallel with 100 fF, to ground (a resistor with its C)
*   c: a pi network from c1 to c2: 5 ohm in series with 2 pF between them,
*      30 fF from c1 to ground, 70 fF from c2 to ground (unequal, so that a
*      swapped port shows)
Va na 0 dc 0 ac 1
Ra na na1 2
Ca na1 0 1p
Vb nb 0 dc 0 ac 1
Rb nb 0 1k
Cb nb 0 100f
Vc1 c1 0 dc 0 ac 1
Vc2 c2 0 dc 0 ac 0
Rc c1 c12 5
Cc c12 c2 2p
Cc1 c1 0 30f
Cc2 c2 0 70f
