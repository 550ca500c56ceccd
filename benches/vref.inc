* VREF network of every bench: a 0.5 V source behind 200 ohm, 20 pF at the pin

* The resistor is noiseless, because the noise of the reference is its own specification
* and not the channel's.
Vvref vref_source 0 0.5
Rvref vref_source vref 200 noisy=0
Cvref vref 0 20p
