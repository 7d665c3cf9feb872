# BTI parameters of the defect-centric model for the sg13g2 low-voltage devices
origin = "team"
basis = """
Our own values. The model is that of the slides "Time-Zero and Time-Dependent Variability in
Advanced CMOS", sections "Unimodal vs Bimodal Defect-Centric Distribution", "Time and Voltage
Acceleration" and "Combining Time-Zero and Time-Dependent Variability". The numbers below were
chosen from the documents named at each key, and where a document gives no number the choice is
ours and says so.
"""

# Time exponent under AC stress with an offset, measured with about 1 us delay: "Negative bias
# temperature instability and hot-carrier degradation of 130 nm technology transistors including
# recovery effects", section 4.3.3 "Arbitrary signal NBTI stress" (n about 0.16).
n = 0.16

# Overdrive exponent. The same thesis, section 4.6 "Mixture of HCD and BTI", gives the drift at
# -1.8, -2.3 and -2.8 V as 7, 14 and 33 % of its maximum, which is an overdrive exponent between
# about 2 and 3.5. We take 3.
gamma = 3.0

# Mean shift per charged defect at the reference area. No document states a value. The charge
# sheet estimate q*tox/(eps_ox*W*L) for the 2.2 nm core oxide (the same thesis, section 2.1
# "Sample and technology information") is 0.10 mV at 0.1 um2. We take three times that, an
# allowance of our own for defects that sit over a narrow current path.
eta_mV = 0.3
area_ref_um2 = 0.1

# Pelgrom coefficient in the pair convention, sigma = A_VT / sqrt(2 W L). "A versatile framework
# for the statistical characterization of CMOS time-zero and time-dependent variability with
# array-based ICs", section 4.1.1 "Time-zero variability measurements", Table 4.1 gives a single
# device sigma*sqrt(W L) of about 4.1 (nMOS) and 4.6 (pMOS) mV um at 65 nm. The larger, times
# sqrt(2), is 6.5 mV um, used for both types.
avt_mV_um = 6.5

# N_T prefactor, defects per V^gamma per s^n at the reference area. The 130 nm thesis, section 4.7
# "Variability of NBTI (II)", gives -81 mV after 1e4 s at -2.8 V and 398 K on a 1 um2 core
# p-MOSFET. With a stress overdrive of 2.3 V (our assumption of 0.5 V for |Vth| there) the mean
# shift A * 2.3^3 * (1e4)^0.16 * eta = 81 mV gives A = 5.08. The model has no temperature term,
# so this 398 K figure is used at every corner.
[pmos]
A = 5.08

# PBTI of a SiON n-MOSFET is very low beside NBTI: the array-based thesis, section 4.1.3 "Bias
# Temperature Instability characterization", and the 130 nm thesis, section 4.2.2 "Core device
# class". Neither gives a ratio. One tenth of the PMOS prefactor is our own choice.
[nmos]
A = 0.508
