#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
from string import Template

import numpy as np

import areta_model as model
from areta_model import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# code name: g0, g1 and nominal gain
CODES = {
    "32db": ("0", "0", 32.0),
    "26db": ("vdd", "0", 26.0),
    "22p5db": ("0", "vdd", 22.5),
    "20db": ("vdd", "vdd", 20.0),
}
LOW_FREQUENCY = 1e6             # conductances and capacitances
POLE_FREQUENCY = 100e6          # phase of the transconductance
VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# DECKS
OTA_DECK = """ARETA model: OTA admittances and input noise at the closed-loop operating point
.include $header
.include $netlist
.include $root/benches/include/adc_load.spice

vdd vdd 0 {vdd}
vpd pd 0 0

* TRANSFER AND INPUT ADMITTANCE, output shorted
* The inductor closes the loop for DC only, so each copy sits where the closed loop puts it.
xbias_t vdd 0 nbias_t pbias_t ncas_t pcas_t vcm_t vdd 0 beta_bias
xota_t vcm_t inn_t out_t nbias_t pbias_t ncas_t pcas_t pd vdd 0 ota
xbuf_t out_t buf_t nbias_t pd vdd 0 fb_t fb_t fvf_buffer
xadc_t buf_t 0 adc_load
lhold_t out_t inn_t 1meg
cdrive_t drive_t inn_t 1
vdrive_t drive_t 0 dc 0 ac 1
cshort_t out_t short_t 1
vshort_t short_t 0 dc 0 ac 0

* OUTPUT ADMITTANCE WITH THE BUFFER, input grounded
xbias_y vdd 0 nbias_y pbias_y ncas_y pcas_y vcm_y vdd 0 beta_bias
xota_y vcm_y inn_y out_y nbias_y pbias_y ncas_y pcas_y pd vdd 0 ota
xbuf_y out_y buf_y nbias_y pd vdd 0 fb_y fb_y fvf_buffer
xadc_y buf_y 0 adc_load
lhold_y out_y inn_y 1meg
cground_y inn_y 0 1
cdrive_y drive_y out_y 1
vdrive_y drive_y 0 dc 0 ac 1

* OPEN LOOP FOR THE NOISE
xbias_n vdd 0 nbias_n pbias_n ncas_n pcas_n vcm_n vdd 0 beta_bias
xota_n vcm_n inn_n out_n nbias_n pbias_n ncas_n pcas_n pd vdd 0 ota
xbuf_n out_n buf_n nbias_n pd vdd 0 fb_n fb_n fvf_buffer
xadc_n buf_n 0 adc_load
lhold_n out_n inn_n 1meg
cdrive_n drive_n inn_n 1
vdrive_n drive_n 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vcm_level = v(vcm_n)
let out_level = v(out_n)
echo "vcm_level = $$&vcm_level"
echo "out_level = $$&out_level"
ac dec 20 100k 1g
wrdata ota_ac.txt i(vdrive_t) i(vshort_t) i(vdrive_y)
noise v(out_n) vdrive_n dec 40 0.4meg 2g
setplot noise1
wrdata ota_noise.txt inoise_spectrum
.endc
.end
"""

BUFFER_DECK = """ARETA model: buffer gain into the ADC load
.include $header
.include $netlist
.include $root/benches/include/adc_load.spice

vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 nbias pbias ncas pcas vcm vdd 0 beta_bias
elevel level 0 vcm 0 1
vin in level dc 0 ac 1
xbuf in out nbias pd vdd 0 fb fb fvf_buffer
xadc out 0 adc_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 100k 2g
wrdata buffer_ac.txt v(out)
.endc
.end
"""

SWITCH_DECK = """ARETA model: T/R switch on-resistance
.include $header
.include $netlist

vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}
xls_sw vdd sw_g vdd vdd5 0 level_shifter
xls_rtz 0 rtz_g vdd vdd5 0 level_shifter
xsw probe 0 sw_g rtz_g 0 vdd5 0 tr_switch
iprobe 0 probe 1m

.control
set num_threads=1
op
let switch_ohm = v(probe) / 1m
echo "switch_ohm = $$&switch_ohm"
.endc
.end
"""

BANK_HEADER = """ARETA model: capacitor bank and reset switch at each code
.include $header
.include $netlist

vdd vdd 0 {vdd}
"""

# rst low and rstb high: listening, pseudo-resistor only
BANK_COPY = """xcap_$name rx_$name inn_$name out_$name $g0 $g1 vdd 0 cap_bank
xrst_$name inn_$name out_$name 0 vdd vdd 0 reset_pr
vrx_$name rx_$name 0 dc 0 ac 0
vinn_$name inn_$name 0 dc $inn_level ac $inn_ac
vout_$name out_$name 0 dc $out_level ac $out_ac
"""


def bank_deck(header, netlist, inn_level, out_level):
    lines = [Template(BANK_HEADER).substitute(header=header, netlist=netlist)]
    vectors = []
    for code, (g0, g1, _) in CODES.items():
        for driven in ("inn", "out"):
            name = f"{code}_{driven}"
            lines.append(Template(BANK_COPY).substitute(
                name=name, g0=g0, g1=g1, inn_level=f"{inn_level:.6f}", out_level=f"{out_level:.6f}",
                inn_ac=int(driven == "inn"), out_ac=int(driven == "out")))
            vectors += [f"i(vrx_{name})", f"i(vinn_{name})", f"i(vout_{name})"]
    lines.append(".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                 f"ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}\n"
                 f"wrdata bank_ac.txt {' '.join(vectors)}\n.endc\n.end\n")
    return "\n".join(lines)


def bandwidth_deck(header, netlist):
    """The bandwidth bench itself, with the corner's header and cells in front of it."""
    with open(os.path.join(ROOT, "benches", "bandwidth.spice")) as handle:
        title, *body = handle.read().splitlines()
    text = "\n".join(body).replace("$ROOT", ROOT)
    return f"{title}, inside the model bench\n.include {header}\n.include {netlist}\n{text}\n"


# NGSPICE OUTPUT
def run_deck(folder, name, text, outputs=()):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        log_text = handle.read()
    if result.returncode != 0:
        raise ModelError(f"ngspice stopped on {name}.sp with status {result.returncode}, see {log}")
    failures = [line for line in log_text.splitlines()
                if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "singular matrix" in line]
    if failures:
        raise ModelError(f"{name}.sp: {failures[0].strip()}")
    for output in outputs:
        if not os.path.isfile(os.path.join(folder, output)):
            raise ModelError(f"{name}.sp wrote no {output}")
    return log_text


def read_values(text, names, source="log"):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{source}: unreadable value in '{line.strip()}'")
    for name in names:
        if name not in values:
            raise ModelError(f"{source}: no line '{name} = ...'")
        if not math.isfinite(values[name]):
            raise ModelError(f"{source}: {name} is not finite")
    return values


def read_table(path, names):
    """Columns of a wrdata file by vector name; a complex vector has two columns under one name."""
    if not os.path.isfile(path):
        raise ModelError(f"no table {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ModelError(f"{path}: unreadable line ({error})")
    if data.shape[0] < 1 or data.shape[1] != len(header):
        raise ModelError(f"{path}: {data.shape[1]} columns against {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    table = {"frequency": data[:, 0]}
    for name in names:
        columns = [i for i, word in enumerate(header) if word.lower() == name.lower()]
        if len(columns) == 1:
            table[name] = data[:, columns[0]]
        elif len(columns) == 2 and columns[1] == columns[0] + 1:
            table[name] = data[:, columns[0]] + 1j * data[:, columns[1]]
        else:
            raise ModelError(f"{path}: no column {name}")
    return table


def at(table, name, frequency):
    """A table's value at one frequency, linear in log frequency."""
    x = np.log(table["frequency"])
    if not x[0] - 1e-9 <= math.log(frequency) <= x[-1] + 1e-9:
        raise ModelError(f"{frequency:g} Hz is outside the table")
    values = np.asarray(table[name])
    real = np.interp(math.log(frequency), x, values.real)
    imaginary = np.interp(math.log(frequency), x, values.imag) if np.iscomplexobj(values) else 0.0
    return complex(real, imaginary)


# PARAMETERS
def ota_parameters(ac, noise):
    # ngspice gives a source's current flowing into its positive node, so the currents the
    # sources drive into the OTA are the negated ones
    y11 = -at(ac, "i(vdrive_t)", LOW_FREQUENCY)
    y21_low = at(ac, "i(vshort_t)", ac["frequency"][0])
    y21_pole = at(ac, "i(vshort_t)", POLE_FREQUENCY)
    y22 = -at(ac, "i(vdrive_y)", LOW_FREQUENCY)
    gm = model.transconductance(y21_low)
    if gm <= 0:
        raise ModelError(f"transconductance of {gm:g} S")
    return {
        "gm": gm,
        "f_nd": model.non_dominant_pole(POLE_FREQUENCY, y21_pole),
        "g_out": model.conductance(y22),
        "c_in": model.capacitance(LOW_FREQUENCY, y11),
        "y_out": {
            "frequency": ac["frequency"].tolist(),
            "real": (-ac["i(vdrive_y)"]).real.tolist(),
            "imaginary": (-ac["i(vdrive_y)"]).imag.tolist(),
        },
        "noise_frequency": noise["frequency"].tolist(),
        "noise_density": noise["inoise_spectrum"].tolist(),
    }


def bank_parameters(ac):
    codes = {}
    for code in CODES:
        driven_inn = f"{code}_inn"
        driven_out = f"{code}_out"
        c_s = model.capacitance(LOW_FREQUENCY, at(ac, f"i(vrx_{driven_inn})", LOW_FREQUENCY))
        c_f = model.capacitance(LOW_FREQUENCY, at(ac, f"i(vout_{driven_inn})", LOW_FREQUENCY))
        c_inn = model.capacitance(LOW_FREQUENCY, -at(ac, f"i(vinn_{driven_inn})", LOW_FREQUENCY))
        c_outn = model.capacitance(LOW_FREQUENCY, -at(ac, f"i(vout_{driven_out})", LOW_FREQUENCY))
        if min(c_s, c_f) <= 0:
            raise ModelError(f"capacitor bank at {code}: C_S {c_s:g} F, C_F {c_f:g} F")
        codes[code] = {"c_s": c_s, "c_f": c_f, "c_inn": c_inn - c_s - c_f, "c_out": c_outn - c_f}
    return codes


def code_arguments(parameters, code):
    ota = parameters["ota"]
    bank = parameters["bank"][code]
    frequency, y_out = response(ota["y_out"])
    table = {"frequency": np.asarray(frequency), "y": y_out}
    arguments = {
        "gm": ota["gm"],
        "g_out": ota["g_out"],
        "f_nd": ota["f_nd"],
        "c_s": bank["c_s"],
        "c_f": bank["c_f"],
        "c_in": ota["c_in"] + bank["c_inn"],
    }

    def load_at(frequency):
        return model.capacitance(frequency, at(table, "y", frequency)) + bank["c_out"]

    arguments["c_load"], _ = model.crossover_load(load_at, **arguments)
    return arguments


def response(table):
    return table["frequency"], np.asarray(table["real"]) + 1j * np.asarray(table["imaginary"])


def code_gain(parameters, code, source=False):
    """Gain at one code from the input capacitor node, or with source=True from a source behind
    the transducer capacitance through the switch, as the bandwidth bench drives it."""
    arguments = code_arguments(parameters, code)
    buffer = response(parameters["buffer"])

    def gain_at(f):
        preamp = model.preamp_gain(f, **arguments)
        gain = preamp * model.interpolate_response(f, *buffer)
        if source:
            admittance = model.input_admittance(
                f, arguments["c_s"], arguments["c_f"], arguments["c_in"], preamp)
            gain = gain * model.source_divider(f, admittance, parameters["switch_ohm"])
        return gain
    return gain_at


def figures(parameters, temperature):
    result = {}
    for code, (_, _, nominal) in CODES.items():
        f3db = model.bandwidth(code_gain(parameters, code, source=True),
                               f_max=parameters["buffer"]["frequency"][-1])
        gain = code_gain(parameters, code)(model.GAIN_FREQUENCY)
        result[f"error_{code}"] = model.gain_error_db(gain, nominal)
        result["f3db_mhz" if code == "32db" else f"f3db_{code}_mhz"] = f3db / 1e6

    ota = parameters["ota"]
    arguments = code_arguments(parameters, "32db")
    density = model.input_noise_density(
        ota["noise_frequency"], ota["noise_density"], arguments["c_s"], arguments["c_f"],
        arguments["c_in"], parameters["switch_ohm"], temperature)
    result["input_uvrms"] = model.band_rms(ota["noise_frequency"], density) * 1e6
    result["ota_input_uvrms"] = model.band_rms(ota["noise_frequency"], ota["noise_density"]) * 1e6
    result["noise_gain"] = model.noise_gain(arguments["c_s"], arguments["c_f"], arguments["c_in"])

    loop = model.loop_gain(model.GAIN_FREQUENCY, **arguments)
    result["loop_gain_5mhz_db"] = 20 * math.log10(abs(loop))
    result["crossover_mhz"] = model.unity_gain_frequency(**arguments) / 1e6
    result["gm_ms"] = ota["gm"] * 1e3
    result["g_out_us"] = ota["g_out"] * 1e6
    result["f_nd_mhz"] = ota["f_nd"] / 1e6
    result["c_load_pf"] = arguments["c_load"] * 1e12
    result["c_s_pf"] = arguments["c_s"] * 1e12
    result["c_in_pf"] = arguments["c_in"] * 1e12
    result["buffer_gain"] = parameters["buffer"]["real"][0]
    result["switch_ohm"] = parameters["switch_ohm"]
    return result


def measure(folder, header, netlist, temperature):
    substitutions = {"header": header, "netlist": netlist, "root": ROOT}

    log = run_deck(folder, "ota", Template(OTA_DECK).substitute(substitutions),
                   ("ota_ac.txt", "ota_noise.txt"))
    levels = read_values(log, ("vcm_level", "out_level"), "ota.log")
    ota_ac = read_table(os.path.join(folder, "ota_ac.txt"),
                        ("i(vdrive_t)", "i(vshort_t)", "i(vdrive_y)"))
    ota_noise = read_table(os.path.join(folder, "ota_noise.txt"), ("inoise_spectrum",))

    run_deck(folder, "buffer", Template(BUFFER_DECK).substitute(substitutions), ("buffer_ac.txt",))
    buffer_ac = read_table(os.path.join(folder, "buffer_ac.txt"), ("v(out)",))

    log = run_deck(folder, "switch", Template(SWITCH_DECK).substitute(substitutions))
    switch_ohm = read_values(log, ("switch_ohm",), "switch.log")["switch_ohm"]

    run_deck(folder, "bank", bank_deck(header, netlist, levels["vcm_level"], levels["out_level"]),
             ("bank_ac.txt",))
    bank_names = [f"i(v{node}_{code}_{driven})" for code in CODES for driven in ("inn", "out")
                  for node in ("rx", "inn", "out")]
    bank_ac = read_table(os.path.join(folder, "bank_ac.txt"), bank_names)

    log = run_deck(folder, "bandwidth", bandwidth_deck(header, netlist))
    transistor_f3db = read_values(log, ("f3db_mhz",), "bandwidth.log")["f3db_mhz"]

    parameters = {
        "ota": ota_parameters(ota_ac, ota_noise),
        "buffer": {
            "frequency": buffer_ac["frequency"].tolist(),
            "real": buffer_ac["v(out)"].real.tolist(),
            "imaginary": buffer_ac["v(out)"].imag.tolist(),
        },
        "bank": bank_parameters(bank_ac),
        "switch_ohm": switch_ohm,
        "temperature": temperature,
    }
    result = figures(parameters, temperature)
    result["transistor_f3db_mhz"] = transistor_f3db
    result["bandwidth_error_pct"] = 100 * (result["f3db_mhz"] - transistor_f3db) / transistor_f3db
    return parameters, result


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model_bench: no corner from signoff ({error})", file=sys.stderr)
        return 2
    try:
        parameters, result = measure(folder, header, netlist, temperature)
    except ModelError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 2

    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER", ""), "figures": result,
                   "parameters": parameters}, handle, indent=1)
    first = ("bandwidth_error_pct", "f3db_mhz", "transistor_f3db_mhz")
    for name in first + tuple(name for name in result if name not in first):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
