"""Model bench: block simulations at the corner, the model's parameters, and the model against the transistors."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench import code_alters, noise_deck, run_script, simulate, sine_deck  # noqa: E402
from measure import MeasureError, band_rms, emit, f0_and_q, phasor, read_table, thd_db  # noqa: E402
import model_fit  # noqa: E402
import model_records  # noqa: E402

CODES = range(8)
TONE = 2e3
PERIODS = 2
# drive peaks as shares of OUT's DC level over V_LOW; the transistors reach 1 % THD at 0.99 to 1.02 of it
PEAKS = (0.3, 0.95, 1.01, 1.07)
# the model's own search, fine near the rail; a large offset can move the 1 % point far down
MODEL_PEAKS = np.concatenate([np.geomspace(0.05, 0.8, 9), np.linspace(0.82, 1.2, 20)])
TWO_TONE = (500.0, 8, 10, 0.2)
NOISE_BAND = (100.0, 20e3)
ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def top_netlist():
    return os.path.join(ROOT, "netlist", "rudbiq.spice")


def includes(header, netlist):
    return [f".include {header}", f".include {netlist}", f".include {top_netlist()}", ""]


# block simulations

def filter_deck(header, netlist, vdd):
    """The whole filter with an ammeter in the multiplier's branch, AC at every code."""
    lines = ["RUDBIQ model bench, filter and multiplier"] + includes(header, netlist) + [
        f"Vdd vdd 0 {vdd}",
        "Iref vdd iref 10u",
        "Vtrim2 trim2 0 0",
        "Vtrim1 trim1 0 0",
        "Vtrim0 trim0 0 0",
        f"Vsrc src 0 dc {vdd / 3} ac 1",
        "Rsrc src in 1k",
        "xdut in out vcm iref trim0 trim1 trim2 vdd 0 n nmul out vcm vcm vcm 0 0 0 0 0 0 0 0 ina ibcmp"
        " rudbiq_core",
        "Vx1b nmul n 0",
        "Cload out 0 5p",
        "Rload out 0 100k",
        f".nodeset v(xdut.xmcore.p1)={vdd / 3:.4g} v(xdut.xmcore.d)={vdd / 3:.4g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code in CODES:
        lines += code_alters(code, vdd)
        if code == 4:
            lines += ["op", 'echo "op_in = $&v(in)"', 'echo "op_out = $&v(out)"', 'echo "op_vcm = $&v(vcm)"']
        lines.append("ac dec 50 10 2meg")
        lines.append(f"wrdata model_filter_code{code}.txt v(in) v(out) v(n) i(vx1b)")
    return lines + [".endc", ".end"]


def inductor_deck(header, netlist, vdd):
    """Y_N of cdta2 with the trim network and Ca, at every code."""
    lines = ["RUDBIQ model bench, inductor"] + includes(header, netlist) + [
        f"Vdd vdd 0 {vdd}",
        "I1 vdd ib 10u",
        f"Vcm vcm_src 0 {vdd / 3}",
        "Rcm vcm_src vcm 10k",
        f"Vn n 0 dc {vdd / 3} ac 1",
        "Vtrim2 trim2 0 0",
        "Vtrim1 trim1 0 0",
        "Vtrim0 trim0 0 0",
        "Xcdta n x n2 rdt rdv vcm ib vdd 0 cdta2",
        "Xtrim x n2 rdt rdv trim0 trim1 trim2 vdd 0 trim",
        "Xca x vdd 0 ca",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code in CODES:
        lines += code_alters(code, vdd)
        lines.append("ac dec 40 100 2meg")
        lines.append("let yn = -i(vn)")
        lines.append(f"wrdata model_inductor_code{code}.txt yn")
    return lines + [".endc", ".end"]


def passives_deck(header, netlist, vdd):
    lines = ["RUDBIQ model bench, Cf and Ca"] + includes(header, netlist) + [
        f"Vdd vdd 0 {vdd}",
        f"Vcf cfin 0 dc {vdd / 3} ac 1",
        "Xcf 0 cfin cf",
        f"Vca cain 0 dc {vdd / 3} ac 1",
        "Xca cain 0 0 ca",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 10 1k 100k",
        "let ycf = -i(vcf)",
        "let yca = -i(vca)",
        "wrdata model_passives.txt ycf yca",
        ".endc",
        ".end",
    ]
    return lines


def amplifier_deck(header, netlist, vdd, common):
    """DC transfer of the difference amplifier at unity gain, with OUT's load."""
    return ["RUDBIQ model bench, difference amplifier"] + includes(header, netlist) + [
        f"Vdd vdd 0 {vdd}",
        "I1 vdd ib 10u",
        f"Vcm vcm 0 {common:.6g}",
        f"Vinp inp 0 {common:.6g}",
        "X1 inp vcm out vcm out ib vdd 0 dda",
        "Cp1 out 0 10p",
        "Cout out 0 5p",
        "Rout out 0 100k",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vinp -0.3 {vdd:.4g} 0.005",
        "wrdata model_amplifier.txt v(out)",
        ".endc",
        ".end",
    ]


def operating_point(folder):
    values = {}
    with open(os.path.join(folder, "model_filter.log")) as handle:
        for line in handle:
            if line.startswith("op_") and " = " in line:
                name, value = line.split(" = ")
                values[name.strip()] = float(value)
    for name in ("op_in", "op_out", "op_vcm"):
        if name not in values:
            raise MeasureError(f"model_filter.log has no {name}")
    return values


# parameters

def block_parameters(folder, vdd):
    parameters = {}
    point = operating_point(folder)
    parameters["VCM_SHARE"] = point["op_vcm"] / vdd

    table = read_table(os.path.join(folder, "model_filter_code4.txt"))
    frequency = table["frequency"]
    impedance = (table.complex("v(in)") - table.complex("v(n)")) / table.complex("i(vx1b)")
    parameters["C_MUL"], parameters["R_MUL"] = model_fit.multiplier_at(frequency, impedance, 10e3)

    table = read_table(os.path.join(folder, "model_passives.txt"))
    parameters["C_F"] = model_fit.capacitance_at(table["frequency"], table.complex("ycf"), 10e3)
    parameters["ca"] = model_fit.capacitance_at(table["frequency"], table.complex("yca"), 10e3)

    table = read_table(os.path.join(folder, "model_inductor_code4.txt"))
    parameters.update(model_fit.fit_inductor(table["frequency"], table.complex("yn")))
    inductance = []
    for code in CODES:
        table = read_table(os.path.join(folder, f"model_inductor_code{code}.txt"))
        resistance, total, _ = model_fit.series_low(table["frequency"], table.complex("yn"), 1e3, 10e3)
        inductance.append(resistance * total)
    parameters["TRIM_STEP"] = model_fit.fit_trim_step(list(CODES), inductance)

    table = read_table(os.path.join(folder, "model_amplifier.txt"))
    drive = table[table.names[0]]
    parameters.update(model_fit.fit_swing(drive, table["v(out)"], point["op_vcm"], vdd))
    parameters["OFFSET"] = (point["op_out"] - point["op_vcm"]) - parameters["GAIN"] * (
        point["op_in"] - point["op_vcm"])
    return parameters


def transistor_distortion(folder, header, netlist, vdd, headroom):
    peaks, harmonics, thd = [], [], []
    for index, share in enumerate(PEAKS):
        peak = share * headroom
        simulate(folder, f"model_distortion{index}",
                 sine_deck(header, netlist, top_netlist(), vdd, f"RUDBIQ model bench, {peak:.4g} V peak at 2 kHz",
                           peak, TONE, 1.25e-3, f"model_distortion{index}.txt"))
        table = read_table(os.path.join(folder, f"model_distortion{index}.txt"))
        time, out = table["time"], table["v(out)"]
        lines = [phasor(time, out, TONE, PERIODS, harmonic=order) for order in range(1, 6)]
        harmonics.append(lines)
        peaks.append(abs(lines[0]))
        thd.append(thd_db(time, out, TONE, PERIODS))
    return np.array(peaks), np.array(harmonics), np.array(thd)


# the model against the transistors

def model_jobs(parameters, headroom):
    jobs = [model_records.Job(f"step_code{code}", 0.3e-3, 2e-3, step=0.01, code=code) for code in CODES]
    for index, share in enumerate(MODEL_PEAKS):
        jobs.append(model_records.Job(f"sine{index}", 0.5e-3, PERIODS / TONE, [(TONE, share * headroom)],
                                      decimate=5))
    base, first, second, peak = TWO_TONE
    jobs.append(model_records.Job("two_tone", 1e-3, 1 / base, [(first * base, peak), (second * base, peak)],
                                  decimate=5))
    jobs.append(model_records.Job("noise", 1e-3, 40e-3, noisy=True, decimate=5))
    return jobs


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    base = (header, netlist, vdd)

    simulate(folder, "model_filter", filter_deck(*base))
    simulate(folder, "model_inductor", inductor_deck(*base))
    simulate(folder, "model_passives", passives_deck(*base))
    common = operating_point(folder)["op_vcm"]
    simulate(folder, "model_amplifier", amplifier_deck(*base, common))
    simulate(folder, "model_noise", noise_deck(header, netlist, top_netlist(), vdd, "RUDBIQ model bench, output noise",
                                               "model_noise.txt"))

    # headroom from OUT's own DC level, so that an offset moves the drive with the rail
    parameters = block_parameters(folder, vdd)
    headroom = operating_point(folder)["op_out"] - parameters["V_LOW"]
    peaks, harmonics, thd = transistor_distortion(folder, header, netlist, vdd, headroom)
    parameters.update(model_fit.fit_distortion(peaks, harmonics, common, vdd, parameters))
    table = read_table(os.path.join(folder, "model_noise.txt"))
    noise_frequency, noise_density = table["frequency"], table["onoise_spectrum"]
    parameters.update(model_fit.fit_noise(noise_frequency, noise_density, parameters))

    corner = os.environ.get("SIGNOFF_CORNER", "?")
    title = (f"RUDBIQ model parameters at corner {corner} ({os.environ.get('SIGNOFF_TEMP', '?')} C, {vdd:g} V),"
             " from the block benches of the model bench")
    model_fit.write_parameters(folder, parameters, vdd, title)
    model_records.run(folder, model_jobs(parameters, headroom), noisy=True)

    # f0 and Q at every code
    errors, q_errors = [], []
    for code in CODES:
        table = read_table(os.path.join(folder, f"model_filter_code{code}.txt"))
        frequency = table["frequency"]
        inside = frequency <= 100e3
        transistors = table.complex("v(out)")[inside] / table.complex("v(in)")[inside]
        f0_transistors, q_transistors = f0_and_q(frequency[inside], transistors)
        modelled = model_records.step_response(folder, f"step_code{code}", frequency[inside])
        f0_model, q_model = f0_and_q(frequency[inside], modelled)
        errors.append((f0_model / f0_transistors - 1) * 100)
        q_errors.append((q_model / q_transistors - 1) * 100)
        if code == model_fit.NOMINAL_CODE:
            emit("f0_hz", f0_model)
            emit("q", q_model)
            emit("f0_transistors_hz", f0_transistors)
    emit("f0_error_pct", max(abs(error) for error in errors))
    emit("f0_error_signed_pct", max(errors, key=abs))
    emit("q_error_pct", max(abs(error) for error in q_errors))

    # 1 %-THD output amplitude
    found = [model_records.distortion(folder, f"sine{index}", TONE, PERIODS) for index in range(len(MODEL_PEAKS))]
    model_point = model_records.one_percent_point([amplitude for _, amplitude in found], [value for value, _ in found])
    transistor_point = model_records.one_percent_point(peaks, thd)
    emit("thd_point_vpp", 2 * model_point)
    emit("thd_point_transistors_vpp", 2 * transistor_point)
    emit("thd_point_error_pct", abs(model_point / transistor_point - 1) * 100)
    emit("a3_per_v2", parameters["A3"])

    # two tones in band
    base_frequency, first, second, _ = TWO_TONE
    _, _, sfdr = model_records.two_tone(folder, "two_tone", base_frequency, first, second, 20e3)
    emit("sfdr_db", sfdr)

    # output noise, 100 Hz to 20 kHz
    frequency, density = model_records.welch_density(folder, "noise", 10e-3)
    model_noise = band_rms(frequency, density, *NOISE_BAND)
    transistor_noise = band_rms(noise_frequency, noise_density, *NOISE_BAND)
    emit("noise_uvrms", model_noise * 1e6)
    emit("noise_transistors_uvrms", transistor_noise * 1e6)
    emit("noise_error_pct", abs(model_noise / transistor_noise - 1) * 100)
    return 0


if __name__ == "__main__":
    run_script("model", main)
