Regulator noise by part
=======================

The noise bench splits the regulator's own term by part from the same .noise run of the reference and regulator that gives the term. ngspice names each device's noise by its element letter, the instance path and the device's own name (``onoise_n.xreg.nampin``), and the part is read from the own name after the element letter, so an instance name or a later part of the name never places a device.

==========================  ====================================  ==============
Part                        Own name after the element letter     Jitter budget
==========================  ====================================  ==============
amplifier and pass device   begins with ``amp``                   0.6 ps
feedback and pivot copy     begins with ``fb``                    0.5 ps
mapping's signal path       begins with ``map``                   0.9 ps
references and biases       any other device of the regulator     none of its own
==========================  ====================================  ==============

Each part goes through Kvco and the loop exactly as the whole term does, and the bench prints its jitter from 1 to 125 MHz and its largest density referred to vctrl in the same band. Devices of the deck that lie outside both the reference and the regulator (the pump's) are printed as a further part, other, because the regulator's term counts them. The reference's devices, the regulator's parts and the others must add up to the output noise within 1% at every frequency, and each of the two instances must hold a device, or the bench fails.

On the present regulator, at ss and 125 °C (``signoff sim signoff/sislok.toml noise --corner ss --at temp=125``, this revision, model estimate from schematic sensitivities, 177.7 s of CPU), the lock point is 3.99 GHz in band 6 at 8.43 GHz/V, and the reference's term is 4.05 ps.

======================  =====================  ===========
Part                    Referred to vctrl      Jitter
======================  =====================  ===========
amplifier               0 nV/√Hz               0 ps
feedback                17.9 nV/√Hz            2.80 ps
mapping                 0 nV/√Hz               0 ps
references and biases   76.6 nV/√Hz            11.41 ps
other                   0.2 nV/√Hz             0.006 ps
regulator's own term    78.6 nV/√Hz            11.75 ps
======================  =====================  ===========

The present devices are not named by part. Only Nfb, rfbtop and rfbbot begin with a part's prefix, and Nfb is the feedback side of the error amplifier's input pair, so these figures are not yet a measure of the parts. The regulator_jitter row (11.75 ps against 1.2) and the reference_jitter row (4.05 ps against 0.5) are missed for the reason in the note on the noise of the regulator's mapping stage, and both wait for the rebuilt regulator.
