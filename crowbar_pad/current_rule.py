# Current rule of the stress paths

import math

PULSE_S = 100e-9          # rectangular pulse length
RISE_K = 100.0            # allowed temperature rise of the line
CV_J_PER_M3K = 2700.0 * 900.0   # aluminium: density 2700 kg/m3, specific heat 900 J/(kg K)

# name: (GDS layer, max sheet resistance ohm/sq, target thickness m, TC1 1/K)
# SG13G2 Process Specification Rev. 1.2: Rs max and TC1 from section 2.13,
# thickness from section 2.16.
METALS = {
    "Metal1": (8, 0.135, 420e-9, 3400e-6),
    "Metal2": (10, 0.103, 490e-9, 3500e-6),
    "Metal3": (30, 0.103, 490e-9, 3500e-6),
    "Metal4": (50, 0.103, 490e-9, 3500e-6),
    "Metal5": (67, 0.103, 490e-9, 3500e-6),
    "TopMetal1": (126, 0.021, 2000e-9, 3700e-6),
    "TopMetal2": (134, 0.0145, 3000e-9, 3800e-6),
}
# name: (GDS layer, metal below, metal above)
VIAS = {
    "Via1": (19, "Metal1", "Metal2"),
    "Via2": (29, "Metal2", "Metal3"),
    "Via3": (49, "Metal3", "Metal4"),
    "Via4": (66, "Metal4", "Metal5"),
    "TopVia1": (125, "Metal5", "TopMetal1"),
    "TopVia2": (133, "TopMetal1", "TopMetal2"),
}
# the stack from the bottom, metals and vias in turn
LEVELS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
          "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]

# Via limit typed from runs/kit_io_current.txt (make kit_io_current). No cut
# may carry more than a Via1 cut at the pad-diode landings of
# sg13g2_IOPadAnalog, whose smallest group there has 48 cuts at 1 A.
KIT_RECORD = "runs/kit_io_current.txt"
KIT_CURRENT_A = 1.0
KIT_VIA1_CUTS = 48
MA_PER_CUT = 1000.0 * KIT_CURRENT_A / KIT_VIA1_CUTS


# Over 100 ns the line heats adiabatically and its resistivity rises as
# rho0 (1 + alpha dT), so ln(1 + alpha dT) = alpha rho0 J^2 t / Cv and
# w / I = sqrt(alpha Rs t / (Cv ln(1 + alpha dT) th)). This is the method of
# S. H. Voldman, "ESD: Physics and Devices" (Wiley, 2004), chapter on ESD in
# interconnects.
def width_per_ampere(rs_ohm, thickness_m, tc1, pulse_s=PULSE_S, rise_k=RISE_K, cv=CV_J_PER_M3K):
    """Width in um that carries 1 A for the pulse with the allowed rise."""
    metre = math.sqrt(tc1 * rs_ohm * pulse_s / (cv * math.log(1.0 + tc1 * rise_k) * thickness_m))
    return metre * 1e6


UM_PER_A = {name: width_per_ampere(rs, th, tc1) for name, (_, rs, th, tc1) in METALS.items()}


def required_width_um(metal, current_a):
    return current_a * UM_PER_A[metal]


def required_cuts(current_a, ma_per_cut=MA_PER_CUT):
    """Fewest cuts that keep each cut at or under the kit's current a cut."""
    return max(1, math.ceil(1000.0 * current_a / ma_per_cut - 1e-9))


def summary():
    lines = [f"adiabatic metal rule: {PULSE_S * 1e9:g} ns pulse, {RISE_K:g} K rise, "
             f"Cv {CV_J_PER_M3K / 1e6:.3f} J/(cm3 K)"]
    for name, (layer, rs, th, tc1) in METALS.items():
        lines.append(f"  {name:<9} {layer:>3}/0  Rs {rs * 1000:5.1f} mOhm/sq  th {th * 1e9:4.0f} nm  "
                     f"TC1 {tc1 * 1e6:4.0f} ppm/K  {UM_PER_A[name]:.3f} um/A")
    lines.append(f"via rule: at most {MA_PER_CUT:.3f} mA a cut at every via level "
                 f"({KIT_CURRENT_A:g} A over {KIT_VIA1_CUTS} Via1 cuts of sg13g2_IOPadAnalog, {KIT_RECORD})")
    return "\n".join(lines)


if __name__ == "__main__":
    print(summary())
