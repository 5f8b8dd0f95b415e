ptat_core resistor against temperature, with the rsil pairing for comparison

* CHOSEN RESISTOR (same segments as R1 to R10, RH1 and RH2 in ptat_core)
vchosen top 0 1
xr1 top r1 0 rppd w=1e-6 l=122.3e-6 m=1 b=0
xr2 r1 r2 0 rppd w=1e-6 l=122.3e-6 m=1 b=0
xr3 r2 r3 0 rppd w=1e-6 l=122.3e-6 m=1 b=0
xr4 r3 r4 0 rppd w=1e-6 l=122.3e-6 m=1 b=0
xr5 r4 r5 0 rppd w=1e-6 l=122.3e-6 m=1 b=0
xr6 r5 r6 0 rppd w=1e-6 l=122.3e-6 m=1 b=0
xr7 r6 r7 0 rppd w=1e-6 l=122.3e-6 m=1 b=0
xr8 r7 r8 0 rppd w=1e-6 l=122.3e-6 m=1 b=0
xr9 r8 r9 0 rppd w=1e-6 l=122.3e-6 m=1 b=0
xr10 r9 r10 0 rppd w=1e-6 l=122.3e-6 m=1 b=0
xrh1 r10 r11 0 rhigh w=0.5e-6 l=8.0e-6 m=1 b=0
xrh2 r11 0 0 rhigh w=0.5e-6 l=8.0e-6 m=1 b=0

* RPPD WITH 5% RSIL
vrsil stop 0 1
xs1 stop s1 0 rppd w=1e-6 l=1253e-6 m=1 b=0
xs2 s1 0 0 rsil w=0.5e-6 l=1320e-6 m=1 b=0

.control
dc temp -40 85 1

* Temperature axis rebuilt by count, since the sweep vector has an awkward name
let celsius = vector(126) - 40
let kelvin = celsius + 273.15
let rchosen = -1/i(vchosen)
let rrsil = -1/i(vrsil)

* TC1 AT 27 C
let tc1_ppm = (rchosen[68] - rchosen[66])/(2*rchosen[67])*1e6
let tc1_rsil_ppm = (rrsil[68] - rrsil[66])/(2*rrsil[67])*1e6
let r27_kohm = rchosen[67]/1e3

* BOW OF U_T LN 21 / R FROM ITS BEST-FIT LINE
let current = 8.617333e-5*kelvin*ln(21)/rchosen
let tmean = mean(celsius)
let cmean = mean(current)
let slope = mean((celsius - tmean)*(current - cmean))/mean((celsius - tmean)^2)
let residual = current - cmean - slope*(celsius - tmean)
let bow_c = vecmax(abs(residual))/slope
let current_rsil = 8.617333e-5*kelvin*ln(21)/rrsil
let cmean_rsil = mean(current_rsil)
let slope_rsil = mean((celsius - tmean)*(current_rsil - cmean_rsil))/mean((celsius - tmean)^2)
let residual_rsil = current_rsil - cmean_rsil - slope_rsil*(celsius - tmean)
let bow_rsil_c = vecmax(abs(residual_rsil))/slope_rsil

echo "r27_kohm = $&r27_kohm"
echo "tc1_ppm = $&tc1_ppm"
echo "bow_c = $&bow_c"
echo "tc1_rsil_ppm = $&tc1_rsil_ppm"
echo "bow_rsil_c = $&bow_rsil_c"
.endc
.end
