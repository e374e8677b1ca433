# bias: core current moved with VDDA

With 8u/2u NMOS in the dVbe/R core, the PTAT current changed by 4.2 % between VDDA = 2.375 V and 2.625 V, and VMID by 18 mV. The two NMOS run at different drain voltages (one is a diode, the other sits under the PMOS diode), so channel-length modulation puts a Vgs difference in series with the 54 mV dVbe.

We lengthened both NMOS to 24u/6u. The supply sensitivity fell to 2.1 % on the current and 9 mV on VMID at tt.
