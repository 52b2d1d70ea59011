# output_cm: first measurement

The project's row holds the output common mode at the sampling instant within 30 mV of VCM. It was
measured on the first cut with
`signoff sim signoff/readout.toml convert --corner C --samples 0` (schematic): -0.8 mV at tt,
+175 mV at ss_1p08V_m20C and -189 mV at ff_1p32V_85C. At the capacitor corners Cref moves by
10 % while the bench sensor does not, so each summing node receives about 120 fC of common-mode
charge. Stage 1 has one shared tail with its NMOS sources on VSS, so its common-mode gain keeps the
input common mode in place and the charge lands on Cf instead (120 fC over 600 fF is 200 mV). No
attempt at a fix has been made yet; the row stays pending. Shared tails at both rails, with CMC
regulating stage 1's common mode during the auto-zero, is the planned change.
