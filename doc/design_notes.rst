.. ------------------------------------------------------------------------------
.. design_notes.rst   design failures, their causes and fixes
.. ------------------------------------------------------------------------------

================================
speedswitch-modulator design notes
================================

Each entry gives a failure met while the circuit was built, its cause and the
fix. Attempts at a missed limit are recorded under section 2 with what was
changed and what it gave.

1 Design failures
=================

1.1 Integrator sign
-------------------

The first wiring of int1_sc placed each Ci from the summing node of the
positive path to the negative output, as for an inverting integrator. A
scratch run of the loop with behavioural stand-ins for the OTAs, clock
generator and comparator (not kept in the project) drove both integrators
away from zero at +50% input. With bottom-plate sampling in p1 and transfer
in p2 the charge Cs (VINP - VDACP) lands on the summing node, so the output
on the same side rises by (Cs/Ci) (VINP - VDACP). Both integrators were
therefore inverted, which turns the second-order loop unstable. Each Ci now
runs from its summing node to the output of the same side, and the summing
node of the positive path drives the inverting input of the OTA.

2 Attempts at missed limits
===========================

No limit has been missed after three attempts.
