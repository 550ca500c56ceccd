* VREF network of every bench: a 0.5 V source behind 100 ohm, 20 pF at the pin

* Behind 200 ohm the pin recovered from each reset's charge step with a 4.3 ns time
* constant, and CAP took 15.6 to 16.8 ns to settle from the end of a normal rundown.

* The resistor is noiseless, because the noise of the reference is its own specification
* and not the channel's.
Vvref vref_source 0 0.5
Rvref vref_source vref 100 noisy=0
Cvref vref 0 20p
