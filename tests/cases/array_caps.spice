* steering array in the form Magic writes, with round capacitances
.subckt steering_array cp cn op on so0 so1 so2 so3 so4 sd0 sd1 sd2 sd3 sd4 vdd vss
X0 op so0 cp vss npn13g2 nx=1
X1 on so0 cn vss npn13g2 nx=1
X2 op so0 cp vss npn13g2 nx=1
X3 on so0 cn vss npn13g2 nx=1
X4 op so1 cp vss npn13g2 nx=1
X5 on so1 cn vss npn13g2 nx=1
X6 op so2 cp vss npn13g2 nx=1
X7 on so2 cn vss npn13g2 nx=1
X8 op so3 cp vss npn13g2 nx=1
X9 on so3 cn vss npn13g2 nx=1
X10 op so4 cp vss npn13g2 nx=1
X11 on so4 cn vss npn13g2 nx=1
X12 vss vss vss vss npn13g2 nx=1
C0 op cp 12f
C1 cp on 5f
C2 cn on 11f
C3 op cn 4f
C4 op vss 30f
C5 on vss 31f
C6 cp vss 0.04p
C7 cn vss 4.1e-14
C8 so0 vss 20f
C9 sd0 vss 10f
C10 so1 vss 25f
C11 sd1 vss 5f
C12 so2 vss 7f
C13 sd2 vss 7f
C14 so3 vss 8f
C15 sd3 vss 8f
C16 so4 vss 9f
C17 sd4 vss 9f
.ends steering_array
