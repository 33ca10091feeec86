#pragma once

// BTI parameter set. Sources are cited by title and section; "the reference" is
// "BTI Impact on Logical Gates in Nano-scale CMOS Technology".

namespace snaq::bti::parameters {

// Si-H bond breaking rate, 1/s. The reference, Section III-B.
constexpr double kf = 8e-4;

// Bond recovery rate, cm^3/s. The reference, Section III-B.
constexpr double kr = 3e-18;

// Initial Si-H bond density. The reference, Section III-B, prints the unit as cm^2,
// which is a misprint. We use the number as printed; the unit is absorbed by kH/kH2.
constexpr double n0 = 5e16;

// H2 diffusion coefficient, cm^2/s. The reference, Section III-B.
constexpr double d_h2 = 4e-21;

// Relaxation coefficient of equation 2. The reference, Section II-B.
constexpr double xi = 0.5;

// BTI coefficient of equation 3. The reference, Section II-B.
constexpr double chi_nbti = 1.0;
constexpr double chi_pbti = 0.5;

// Hole and mobility term of equation 3. The reference gives no value; we take m = 0
// and let kH/kH2 carry the calibration.
constexpr double m = 0.0;

// Calibration point: NBTI shift after 10 years at a 50 % stress fraction.
// The reference, Section III-B (53.16 mV). kH/kH2 is solved from it.
constexpr double calibration_shift = 53.16e-3;
constexpr double calibration_years = 10.0;
constexpr double calibration_gamma = 0.5;

// The reference states no stress temperature. We take the calibration to hold at
// the kit's slow corner temperature.
constexpr double reference_celsius = 125.0;

// Activation energy of D_H2, eV. Bhardwaj, Wang, Vattikonda, Cao and Vrudhula,
// "Predictive Modeling of the NBTI Effect for Reliable Design" (CICC 2006), as public
// implementations of that model use it. The paper's own text has not been read here.
// kf, kr and kH/kH2 are held at their values at reference_celsius.
constexpr double activation_energy = 0.49;

// Stress temperatures served, C
constexpr double lowest_celsius = -40.0;
constexpr double highest_celsius = 125.0;

}  // namespace snaq::bti::parameters
