import math
import sys

from wattsense import gmid

BOLTZMANN = 1.380649e-23
SETTLE_TO = 1e-3

# one side of the ota: type, w um, l um, id ua
OTA_SIDE = dict(
    pair=("pmos", 4 * 29.0, 0.18, 250.0),  # xm1a-d
    sink=("nmos", 152.25 + 52.5, 1.5, 390.0),  # xm3p with its ctl part xm4p
    source=("pmos", 140.0, 0.5, 140.0),  # xm7p
)


def table_gm(device_type, w, l, id_ua, corner="tt"):
    """gm in S of a device of total width w carrying id_ua, from the gm/ID table."""
    point = gmid.lookup(device_type, l, corner, id_w=id_ua / w)
    return float(point.gm_id) * id_ua * 1e-6


GM = {name: table_gm(*device) for name, device in OTA_SIDE.items()}
AREA = {name: w * l for name, (_, w, l, _) in OTA_SIDE.items()}

# design numbers in SI units, areas in um2 per side
DESIGN = dict(
    # capacitors
    cs=1.0e-12,
    cf=0.25e-12,
    cin=0.20e-12,  # pair cgg with overlaps, 175 ff at tt in the noise deck's phi1 operating point, and 20 ff of routing
    load=0.5e-12,
    load_ota=0.94e-12,  # xcdl between the outputs counts twice in the differential half circuit
    cap_unit=0.25e-12,
    cap_density=1.5e-15,
    cap_match=1.0e-2,

    # ota devices at tt
    gm_pair=GM["pair"],
    gm_sink=GM["sink"],
    gm_source=GM["source"],
    area_pair=AREA["pair"],
    area_sink=AREA["sink"],
    area_source=AREA["source"],
    avt_nmos=5.5e-3,
    avt_pmos=3.1e-3,

    # bench figures on the schematic
    a0=10 ** (87.34 / 20),  # ota_ac at ss_hot, the worst corner
    f_cl=33.0e6,  # pm_diff at ss_hot prints ugf_mhz, where the loop gain crosses unity
    f_cl_tt=40.5e6,  # pm_diff at tt
    ron_reset=0.0323 / GM["pair"],  # offset at tt without mismatch prints gm_ron 0.0323

    # plan targets
    temp_noise=105.0,
    noise_ota=90e-6,
    noise_clamp=30e-6,
    noise_switches=50e-6,
    error_settling=0.05e-2,
    error_injection=0.05e-2,
    error_adc=0.05e-2,
    offset_injection=0.5e-3,
    t_clock=1e-9,
    t_slew=1e-9,
    t_doublet=3e-9,
)

LIMITS = dict(gain_error=0.5e-2, noise=170e-6, offset=6e-3, settling=40e-9)

ALLOCATION = dict(finite_gain=0.10e-2, cap_ratio=0.18e-2)


def feedback_factor(cs, cf, cin):
    return cf / (cf + cs + cin)


def finite_gain_error(a0, beta):
    return 1 / (a0 * beta)


def cap_unit_sigma(cap_unit, cap_density, cap_match):
    """Relative sigma of one cap_cmim unit, cap_match / sqrt(area in um2)."""
    return cap_match / math.sqrt(cap_unit / cap_density)


def cap_ratio_sigma(cs, cf, cap_unit, cap_density, cap_match):
    """Sigma of the differential gain from the Cs/Cf ratio of both sides.

    Cs of n_s units and Cf of n_f units give one side a ratio sigma of
    sigma_unit * sqrt(1/n_s + 1/n_f). The differential gain is the mean of the
    two independent sides, which divides that by sqrt(2).
    """
    unit = cap_unit_sigma(cap_unit, cap_density, cap_match)
    side = unit * math.sqrt(cap_unit / cs + cap_unit / cf)
    return side / math.sqrt(2)


def ktc_noise(cs, cf, cin, temp_c):
    """Summing-node charge noise of both sides referred to the differential input."""
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) * (cs + cf + cin)) / cs


def rss(values):
    return math.sqrt(sum(value**2 for value in values))


def pair_sigma(avt, area):
    return avt / math.sqrt(area)


def input_referred(sigma, gm, gm_pair):
    return sigma * gm / gm_pair


def referral_factor(cs, cf, cin, gm_ron):
    return (cs + cf + cin) / cs + gm_ron / 4


def amplify_load(cs, cf, cin, load):
    """Capacitance at each output in the amplify phase: load plus Cf in series with Cs + Cin."""
    return load + cf * (cs + cin) / (cf + cs + cin)


def ugf_estimate(gm, capacitance):
    return gm / (2 * math.pi * capacitance)


def linear_settling(f_cl, accuracy=SETTLE_TO):
    return math.log(1 / accuracy) / (2 * math.pi * f_cl)


def gain_rows(design):
    beta = feedback_factor(design["cs"], design["cf"], design["cin"])
    finite = finite_gain_error(design["a0"], beta)
    ratio = 3 * cap_ratio_sigma(design["cs"], design["cf"], design["cap_unit"], design["cap_density"],
                                design["cap_match"])
    rows = [
        ("finite gain, 1 / (A0 beta)", finite, ALLOCATION["finite_gain"]),
        ("Cs/Cf mismatch, 3 sigma", ratio, ALLOCATION["cap_ratio"]),
        ("incomplete settling", design["error_settling"], design["error_settling"]),
        ("OTA-side injection", design["error_injection"], design["error_injection"]),
        ("ADC sampling", design["error_adc"], design["error_adc"]),
    ]
    total = sum(row[1] for row in rows)
    return rows, total


def noise_rows(design):
    ktc = ktc_noise(design["cs"], design["cf"], design["cin"], design["temp_noise"])
    gm_ron = design["gm_pair"] * design["ron_reset"]
    rows = [
        (f"summing-node kT/C at {design['temp_noise']:g} C", ktc),
        ("OTA thermal, amplify phase", design["noise_ota"]),
        (f"output clamp, gm Ron = {gm_ron:.3f}", design["noise_clamp"]),
        ("input short and ADC switches", design["noise_switches"]),
    ]
    return rows, rss(row[1] for row in rows)


def offset_rows(design):
    gm_pair = design["gm_pair"]
    pair = pair_sigma(design["avt_pmos"], design["area_pair"])
    sink = input_referred(pair_sigma(design["avt_nmos"], design["area_sink"]), design["gm_sink"], gm_pair)
    source = input_referred(pair_sigma(design["avt_pmos"], design["area_source"]), design["gm_source"], gm_pair)
    ota = rss([pair, sink, source])
    gm_ron = gm_pair * design["ron_reset"]
    referral = referral_factor(design["cs"], design["cf"], design["cin"], gm_ron)
    referred = 3 * ota * referral
    rows = [
        ("input pair, 1 sigma", pair),
        ("folding sinks by gm ratio, 1 sigma", sink),
        ("sources by gm ratio, 1 sigma", source),
        ("OTA, 1 sigma", ota),
        (f"3 sigma x referral {referral:.3f}", referred),
        ("injection mismatch", design["offset_injection"]),
    ]
    return rows, referred + design["offset_injection"]


def settling_rows(design):
    f_cl = design["f_cl"]
    rows = [
        ("clock path", design["t_clock"]),
        ("slewing", design["t_slew"]),
        (f"linear, ln(1000) tau, f_cl = {f_cl / 1e6:.1f} MHz", linear_settling(f_cl)),
        ("doublet and ADC switch", design["t_doublet"]),
    ]
    return rows, sum(row[1] for row in rows)


def markdown(title, head, rows):
    lines = [f"### {title}", "", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def overruns(checks, scale, unit):
    """A plain line for each (name, value, bound, against) whose value exceeds its bound."""
    return [f"Over: {name} is {value * scale:.4g} {unit} against {against} of {bound * scale:.4g} {unit}.\n"
            for name, value, bound, against in checks if value > bound]


def report(design=DESIGN):
    beta = feedback_factor(design["cs"], design["cf"], design["cin"])
    load = amplify_load(design["cs"], design["cf"], design["cin"], design["load"] + design["load_ota"])
    first_order = ugf_estimate(design["gm_pair"], load)
    parts = [f"Feedback factor beta = {beta:.4f}, A0 = {design['a0']:.0f} ({20 * math.log10(design['a0']):.2f} dB) "
             f"at ss_hot. The differential loop crosses unity at {design['f_cl'] / 1e6:.1f} MHz at ss_hot and "
             f"{design['f_cl_tt'] / 1e6:.1f} MHz at tt, so the OTA unity-gain frequency f_cl / beta is "
             f"{design['f_cl'] / beta / 1e6:.0f} and {design['f_cl_tt'] / beta / 1e6:.0f} MHz. For comparison, "
             f"gm / (2 pi C) of the input pair at tt into the {load * 1e12:.3f} pF amplify-phase load is "
             f"{first_order / 1e6:.0f} MHz without wiring.\n"]

    rows, total = gain_rows(design)
    table = [(name, f"{value * 100:.3f}", f"{allocated * 100:.2f}") for name, value, allocated in rows]
    table.append(("total", f"{total * 100:.3f}", f"{sum(row[2] for row in rows) * 100:.2f}"))
    table.append(("the specification's limit", f"{LIMITS['gain_error'] * 100:.2f}", ""))
    parts.append(markdown("Gain error", ["contribution", "value (%)", "allocation (%)"], table))
    checks = [(name, value, allocated, "its allocation") for name, value, allocated in rows]
    checks.append(("the total", total, LIMITS["gain_error"], "the specification's limit"))
    parts += overruns(checks, 100, "%")
    area = design["cap_unit"] / design["cap_density"]
    unit = cap_unit_sigma(design["cap_unit"], design["cap_density"], design["cap_match"])
    units_s, units_f = design["cs"] / design["cap_unit"], design["cf"] / design["cap_unit"]
    side = unit * math.sqrt(1 / units_s + 1 / units_f)
    parts.append(f"Cs/Cf: one unit of {area:.1f} um2 has sigma {unit * 100:.4f} %. Cs of {units_s:g} units over "
                 f"Cf of {units_f:g} gives sqrt(1/{units_s:g} + 1/{units_f:g}) x {unit * 100:.4f} % = "
                 f"{side * 100:.4f} % per side, and the differential gain averages the two sides, "
                 f"so sigma is {side / math.sqrt(2) * 100:.4f} % and 3 sigma {3 * side / math.sqrt(2) * 100:.3f} %.\n")

    rows, total = noise_rows(design)
    table = [(name, f"{value * 1e6:.1f}") for name, value in rows]
    table += [("total, root sum square", f"{total * 1e6:.1f}"),
              ("the specification's limit", f"{LIMITS['noise'] * 1e6:.0f}")]
    parts.append(markdown("Noise, differential, input-referred", ["contribution", "rms (uV)"], table))
    parts += overruns([("the total", total, LIMITS["noise"], "the specification's limit")], 1e6, "uV")

    rows, total = offset_rows(design)
    table = [(name, f"{value * 1e3:.3f}") for name, value in rows]
    table += [("total, 3 sigma", f"{total * 1e3:.2f}"),
              ("the specification's limit", f"{LIMITS['offset'] * 1e3:.0f}")]
    parts.append(markdown("Offset at tt, input-referred", ["contribution", "value (mV)"], table))
    parts += overruns([("the total", total, LIMITS["offset"], "the specification's limit")], 1e3, "mV")

    rows, total = settling_rows(design)
    table = [(name, f"{value * 1e9:.2f}") for name, value in rows]
    table += [("total", f"{total * 1e9:.2f}"),
              ("the specification's limit", f"{LIMITS['settling'] * 1e9:.0f}")]
    parts.append(markdown("Settling to 0.1 % at ss_hot", ["step", "time (ns)"], table))
    parts += overruns([("the total", total, LIMITS["settling"], "the specification's limit")], 1e9, "ns")
    return "\n".join(parts)


def main():
    print(report())


if __name__ == "__main__":
    sys.exit(main())
