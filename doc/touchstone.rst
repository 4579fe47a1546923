Two-port data
=============

Run ``make touchstone`` to write
``build/touchstone/zamterm_<corner>_<mode>.s2p`` for the five corners in high
and low gain, 100 MHz to 3 GHz in 10 MHz steps. Port 1 is ``rfin``, the RF
input ahead of Lg with the application circuit in place, and port 2 is ``out``
after the coupling MIM, both referred to 50 ohm. The data come from ngspice .ac
runs on the extracted lna_core with the other blocks as schematics, as each
file's header states. The coils are lumped models with Q 15, outside the drawn
circuit, and the files hold no noise parameters. You can cascade them with your
own duplexer and mixer models, or de-embed Lg if you use another coil. Note
that S12 is about -39 dB in high gain, so the match depends on the load: at
typical and 900 MHz, S11 reads -22.9 dB into 50 ohm and -19.8 dB into the mixer
input of 1 kohm and 0.4 pF in parallel.
