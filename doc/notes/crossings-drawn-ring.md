# Crossings ran the ring's schematic

The crossings script built its configuration from the bench files that `signoff/avequad.toml`
includes, and missed the `[[cell]]` entry of the top file that points the ring at its extracted
netlist. A first start of the crossings on bb15fb5 therefore simulated the ring's schematic,
which lost its wire-load estimates when the ring was drawn: its fastest band reached 1.54 GHz at
ff, 1.71 V, 125 °C and outran the ring bench's 14 ps time step, and the quad bench found no
timing window for code 15 at ss, 1.71 V, −40 °C. Those runs were stopped and not recorded.

Fix: the script takes the top file's cells as well, its record names the cells that ran
extracted, and a unit test checks that the ring's entry reaches the generated configuration.
