CTLE codes: a candidate that steps the peaking
==============================================

The boost codes of the present CTLE place its zero at 0.15 to 1 GHz, so every code lifts the whole band above a few
hundred MHz and the model's margin scans pick boost 0. The candidate below was built and measured in a copy of the
tree on the block benches as they stood before the LDO took the bias block's reference (ideal 4 uA). It is not in
analog/ctle.sp, because its VGA loading and its upper codes are not settled.

Changes against analog/ctle.sp: boost capacitors of 80, 160 and 600 fF at each source with switches of 54, 108 and
405 fins, gate resistors of 12 kohm instead of 30 kohm, the cross resistor of the input divider at 3.7 kohm instead
of 3.6 kohm, and a 300 fF capacitor across each 750 ohm input leg, switched by boost2 through a 432-fin NMOS, so
that codes 4 to 7 bypass the divider near 4 GHz. The cells and the degeneration are unchanged.

.. list-table:: Candidate CTLE, boost at 4 GHz over DC by code (ctle bench, schematic, ideal 4 uA LDO reference)
   :header-rows: 1

   * - Corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 7
     - DC gain (dB)
   * - tt
     - 3.40
     - 5.09
     - 6.68
     - 7.64
     - 10.80
     - 11.06
     - -3.55
   * - ss_hot
     - 3.31
     - 5.52
     - 6.94
     - 7.64
     - 10.88
     - 11.06
     - -3.86
   * - ss_cold
     - 3.24
     - 6.01
     - 7.87
     - 8.77
     - 12.14
     - 12.36
     - -3.38
   * - ff_cold
     - 3.34
     - 4.29
     - 5.56
     - 6.62
     - 9.75
     - 10.20
     - -3.46
   * - ff_hot
     - 3.48
     - 4.21
     - 5.18
     - 6.00
     - 8.79
     - 9.13
     - -3.98

Codes 0 to 3 step the peaking by 0.7 to 2.8 dB and move the response at 0.5 GHz by 0.04 to 0.55 dB. Codes 4 to 7
jump by about 3 dB and then add only 0.1 to 0.3 dB a code. The model's margin scans chose boost 1 for the 7 dB
channel at tt and ss_hot and boost 0 at ff_hot (a tie of codes 0 to 3), and boost 2 for the 9 dB channel at tt,
ss_hot and ff_hot. Codes 4 to 7 gave no zero-error run in any scan. The transistor lane ran without error at ss_hot
on boost 1 with a 74.3 mV eye, and at tt on boost 1 with a 75.9 mV eye on the version with a 3.6 kohm cross resistor.
The spacing ratio moved by less than 0.005 at tt, ss_hot and ff_hot.

Against it stand the VGA's bandwidth at ss_hot, 10.6 GHz against 15.8 GHz, because the off bypass switch hangs its
drain capacitance on the VGA output through the 300 fF, and codes 4 to 7, which scan as closed. Without the bypass the
degeneration reaches at most 9.1 to 9.3 dB at ff_hot, so the ctle_boost row needs the zero near 0.3 GHz there,
which is where the present design puts it. Smaller capacitors alone stopped at 8.0 to 8.9 dB at ff_hot, larger
switches added 0.3 dB, more degeneration or cell fins bought nothing at ff_hot, and a fixed bypass raised code 0 as
much as code 7. The candidate was not run at ss_cold and ff_cold in the model, nor with the bias block's reference.
