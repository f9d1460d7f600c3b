import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit  # noqa: E402
from fit import FitError  # noqa: E402

TEMPS_C = (-40, -20, 0, 27, 50, 75, 100, 125)
PARAMS_FILE = "model_params.json"
REPORT_FILE = "model_report.txt"

SETTLE_WINDOWS = ("80u", "90u", "100u")
# chopped: one whole period in each half, rising chop edges at 10 us + k 20 us
CHOP_WINDOWS = ("70u", "90u", "110u")
SETTLE_TOLERANCE = 1e-4
LIVE_PTAT_A = 1e-6
MODEL_AGREEMENT = 1e-6
GATE_TOLERANCE_V = 1e-3

# settled nodes of the whole circuit that the block runs are held at
NODES = ("vdd", "a", "b", "c", "d", "eb", "gp", "gv", "bias", "ipo", "irefo")

LOADS = """\
* adc inputs: 10 kohm into 0.6 V with 2 pF at the pin
cpin_ptat iptat 0 2p
rpin_ptat iptat adc_ptat 10k
vadc_ptat adc_ptat 0 0.6
cpin_ref iref 0 2p
rpin_ref iref adc_ref 10k
vadc_ref adc_ref 0 0.6
"""


class BenchError(Exception):
    pass


def corner_environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    environment = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environment[name]).is_file():
            raise BenchError(f"{name}: {environment[name]} is not a file")
    return environment


# control blocks

def table_control(names, count):
    lines = [
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "setplot new",
        "set table = $curplot",
        f"let temp = vector({count})",
    ]
    lines += [f"let {name} = vector({count})" for name in names]
    return lines


def store(row, temp_c, values):
    # a failed analysis leaves no vector behind, so the row keeps its zeros, which the checks refuse
    lines = [f"let {{$table}}.temp[{row}] = {temp_c}"]
    lines += [f"let {{$table}}.{name}[{row}] = {expression}" for name, expression in values.items()]
    return lines


def write_out(names, path):
    return ["setplot $table", "setscale temp", f"wrdata {path} {' '.join(names)}"]


def deck(title, body, control):
    return "\n".join([title, *body, ".control", *control, ".endc", ".end", ""])


# whole circuit

def circuit_deck(env, root, chop=False):
    measures = {"iptat": "i(vadc_ptat)", "iref": "i(vadc_ref)"}
    measures.update({f"v_{node}": f"v({node})" if node == "vdd" else f"v(xdut.{node})" for node in NODES})
    names = [f"{name}_{half}" for name in ("iptat", "iref") for half in ("early", "late")] + list(measures)
    # the loop's own differences, averaged as they are rather than from two rounded node voltages
    loop = {"vos_p": "v(xdut.b) - v(xdut.a)", "dveb": "v(xdut.a) - v(xdut.eb)"} if chop else {}
    names += list(loop)

    body = [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {root / 'spice' / 'pg_ota.spice'}",
        f".include {root / 'spice' / 'polar_gauge.spice'}",
        "",
        "* gear: trapezoidal integration rings in the 0 V ammeters",
        ".option method=gear",
        "",
        "* supply, 0 to vdd in 10 us through 10 ohm",
        "vsup vsrc 0 pwl(0 0 10u {vdd})",
        "rsup vsrc vdd 10",
        "vdds vdd vdds 0",
        "vsss vsss 0 0",
        "",
        "* test controls held low through 10 kohm",
        "vtm tm_src 0 0",
        "rtm_ptat tm_src tm_ptat 10k",
        "rtm_ref tm_src tm_ref 10k",
        "rrst tm_src rst 10k",
        "cporn porn 0 20f",
        "",
        LOADS,
        "* the tester holds test at 0.6 V",
        "cpin_test test 0 5p",
        "rpin_test test tester 100",
        "vtester tester 0 0.6",
        "",
        *chop_source(chop),
        "",
        "xdut vdd 0 vdds vsss iptat iref test tm_ptat tm_ref rst porn chop polar_gauge",
        "",
        ".save " + " ".join(measures.values()),
    ]

    start, middle, stop = CHOP_WINDOWS if chop else SETTLE_WINDOWS
    control = table_control(names, len(TEMPS_C))
    control += ["let row = 0", f"foreach t {' '.join(str(t) for t in TEMPS_C)}",
                "  option temp=$t",
                f"  tran 20n {stop} 0 100n uic"]
    for name in ("iptat", "iref"):
        control += [f"  meas tran m_{name}_early avg {measures[name]} from={start} to={middle}",
                    f"  meas tran m_{name}_late avg {measures[name]} from={middle} to={stop}"]
    control += [f"  meas tran m_{name} avg {expression} from={start} to={stop}"
                for name, expression in measures.items()]
    for name, expression in loop.items():
        control += [f"  let loop_{name} = {expression}", f"  meas tran m_{name} avg loop_{name} from={start} to={stop}"]
    control += ["  let {$table}.temp[{$table}.row] = $t"]
    control += [f"  let {{$table}}.{name}[{{$table}}.row] = m_{name}" for name in names]
    control += ["  let {$table}.row = {$table}.row + 1", "  destroy $curplot", "end"]
    control += write_out(names, "circuit.dat")
    title = "whole circuit with chop running, power-up from zero at each temperature" if chop else \
        "whole circuit, power-up from zero at each temperature"
    return deck(f"polar_gauge model bench: {title}", body, control)


def chop_source(chop):
    if not chop:
        return ["* chop held low through 10 kohm, the static mode",
                "vchop chop_src 0 0",
                "rchop chop_src chop 10k"]
    return ["* chop at 50 kHz from the supply's end, 5 ns edges through 1 kohm, as the chopped tempco bench drives it",
            "vchop chop_src 0 pulse(0 {vdd} 10u 5n 5n 9.995u 20u)",
            "rchop chop_src chop 1k"]


def check_circuit(table, vdd, chop=False):
    start, middle, stop = (window.rstrip("u") for window in (CHOP_WINDOWS if chop else SETTLE_WINDOWS))
    for name in ("iptat", "iref"):
        early, late = table[f"{name}_early"], table[f"{name}_late"]
        drift = np.abs(late / early - 1.0)
        if np.any(drift > SETTLE_TOLERANCE):
            worst = int(np.argmax(drift))
            raise BenchError(f"circuit: {name} still moves {drift[worst] * 100:.3g} % at "
                             f"{table['temp'][worst]:g} C between {start}-{middle} and {middle}-{stop} us")
    if np.any(table["iptat"] < LIVE_PTAT_A):
        worst = int(np.argmin(table["iptat"]))
        raise BenchError(f"circuit: iptat {table['iptat'][worst]:.4g} A at {table['temp'][worst]:g} C, "
                         "the core did not start")
    for node in NODES:
        values = table[f"v_{node}"]
        if np.any(values <= 0) or np.any(values > 1.1 * vdd):
            raise BenchError(f"circuit: v({node}) outside 0 to vdd: {values}")


# block runs, one op a temperature at the settled node voltages

def op_deck(name, title, env, body, names, rows):
    control = table_control(names, len(TEMPS_C))
    for row, (temp_c, alters, values) in enumerate(rows):
        control += [f"option temp={temp_c}"]
        control += [f"alter {source} dc = {value:.12g}" for source, value in alters.items()]
        control += ["op"]
        control += store(row, temp_c, values)
        control += ["destroy $curplot"]
    control += write_out(names, f"{name}.dat")
    includes = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    return deck(title, includes + body, control)


def pnp_deck(env, settled, mirrors):
    body = [
        "xdut ea eb ec 0 pg_pnp_array",
        "",
        "* emitter currents of q1 (two units), q2 (sixteen) and q3 as the mirrors deliver them in the loop",
        "iea 0 ea dc 2.5u",
        "ieb 0 eb dc 2.5u",
        "iec 0 ec dc 2.5u",
    ]
    values = {"veb_q1": "v(ea)", "veb_q3": "v(ec)", "dveb": "v(ea) - v(eb)"}
    rows = []
    for index, temp_c in enumerate(TEMPS_C):
        alters = {"iea": mirrors["i_a"][index], "ieb": mirrors["i_b"][index], "iec": mirrors["i_c"][index]}
        rows.append((temp_c, alters, values))
    return op_deck("pnp", "model bench pnp: emitter voltages at the loop's currents", env, body, list(values), rows)


def res_deck(env, settled):
    body = [
        "xdut r1a r1b r2a r2b 0 pg_res",
        "",
        "* r1 from node b to the q2 emitters, r2 from node d to ground",
        "vr1a r1a 0 dc 0.674",
        "vr1b r1b 0 dc 0.62",
        "vr2a r2a 0 dc 0.70",
        "vr2b r2b 0 dc 0",
    ]
    values = {"r1": "(v(r1a) - v(r1b)) / i(vr1b)", "r2": "(v(r2a) - v(r2b)) / i(vr2b)"}
    rows = []
    for index, temp_c in enumerate(TEMPS_C):
        alters = {"vr1a": settled["v_b"][index], "vr1b": settled["v_eb"][index], "vr2a": settled["v_d"][index]}
        rows.append((temp_c, alters, values))
    return op_deck("res", "model bench res: r1 and r2 at the loop's voltages", env, body, list(values), rows)


def ota_deck(env, root, settled):
    body = [
        f".include {root / 'spice' / 'pg_ota.spice'}",
        "",
        "vdd vdd 0 dc 1.8",
        "vbias bias 0 dc 0.5",
        "",
        "* unity gain at the emitter common mode, the ptat op-amp's output chopper in its chop-low state",
        "vcm_p cm_p 0 dc 0.7",
        "xotap_unity cm_p out_p out_p bias vdd 0 vdd 0 0 vdd pg_ota_ptat",
        "vcm_v cm_v 0 dc 0.7",
        "xotav_unity cm_v out_v out_v bias vdd 0 0 pg_ota_veb",
        "",
        "* the same op-amps with the output held at the loop's gate line by a servo on the input",
        "vinn_p inn_p 0 dc 0.7",
        "vline_p line_p 0 dc 0.5",
        "eservo_p inp_p inn_p line_p gate_p 1e3",
        "xotap inp_p inn_p gate_p bias vdd 0 vdd 0 0 vdd pg_ota_ptat",
        "vinn_v inn_v 0 dc 0.7",
        "vline_v line_v 0 dc 0.5",
        "eservo_v inp_v inn_v line_v gate_v 1e3",
        "xotav inp_v inn_v gate_v bias vdd 0 0 pg_ota_veb",
    ]
    values = {"vos_p": "v(inp_p) - v(inn_p)", "vos_v": "v(inp_v) - v(inn_v)",
              "vos_p_unity": "v(cm_p) - v(out_p)", "vos_v_unity": "v(cm_v) - v(out_v)",
              "gate_p": "v(gate_p)", "gate_v": "v(gate_v)"}
    rows = []
    for index, temp_c in enumerate(TEMPS_C):
        alters = {
            "vdd": settled["v_vdd"][index], "vbias": settled["v_bias"][index],
            "vcm_p": settled["v_a"][index], "vcm_v": settled["v_c"][index],
            "vinn_p": settled["v_a"][index], "vline_p": settled["v_gp"][index],
            "vinn_v": settled["v_c"][index], "vline_v": settled["v_gv"][index],
        }
        rows.append((temp_c, alters, values))
    return op_deck("ota", "model bench ota: input offsets at the emitter common mode", env, body, list(values), rows)


def mirrors_deck(env, settled):
    ports = ("a", "b", "c", "d", "ipo", "irefo")
    body = ["vdd vdd 0 dc 1.8", "vgp gp 0 dc 1.0", "vgv gv 0 dc 1.0", ""]
    body += ["* gv at vdd turns the veb copies off, so irefo carries the ptat weight alone"]
    body += [f"v{port}_off {port}_off 0 dc 0.7" for port in ports]
    body += ["xoff gp vdd a_off b_off c_off d_off ipo_off irefo_off bias_off vdd 0 pg_mirrors", ""]
    body += ["* both gate lines at the loop's levels"]
    body += [f"v{port}_on {port}_on 0 dc 0.7" for port in ports]
    body += ["xon gp gv a_on b_on c_on d_on ipo_on irefo_on bias_on vdd 0 pg_mirrors"]

    values = {f"i_{port}": f"i(v{port}_on)" for port in ports}
    values["i_weight"] = "i(virefo_off)"
    values["a"] = "i(virefo_off) / i(vb_off)"
    values["m_p"] = "i(vipo_on) / i(vb_on)"
    values["m_v"] = "(i(virefo_on) - i(virefo_off)) / i(vd_on)"
    rows = []
    for index, temp_c in enumerate(TEMPS_C):
        alters = {"vdd": settled["v_vdd"][index], "vgp": settled["v_gp"][index], "vgv": settled["v_gv"][index]}
        for port in ports:
            for state in ("off", "on"):
                alters[f"v{port}_{state}"] = settled[f"v_{port}"][index]
        rows.append((temp_c, alters, values))
    return op_deck("mirrors", "model bench mirrors: currents with the drains at the loop's voltages", env, body,
                   list(values), rows)


def model_deck(osdi, params):
    body = [
        "n1 iptat iref 0 pgmodel",
        fit.model_card(params),
        "",
        LOADS,
    ]
    names = ["iptat", "iref"]
    control = [f"pre_osdi {osdi}"] + table_control(names, len(TEMPS_C))
    for row, temp_c in enumerate(TEMPS_C):
        control += [f"option temp={temp_c}", "op"]
        control += store(row, temp_c, {"iptat": "i(vadc_ptat)", "iref": "i(vadc_ref)"})
        control += ["destroy $curplot"]
    control += write_out(names, "model.dat")
    return deck("model bench: the compiled model into the adc inputs", body, control)


# runs

def run_deck(name, text):
    Path(f"{name}.sp").write_text(text)
    Path(f"{name}.dat").unlink(missing_ok=True)
    with open(f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    errors = [line for line in Path(f"{name}.log").read_text().splitlines()
              if line.lower().startswith("error") or "no such vector" in line.lower()]
    if errors:
        raise BenchError(f"{name}: {errors[0].strip()} (see {name}.log)")


def read(name, columns):
    table = fit.read_table(f"{name}.dat", ("temp", *columns))
    if not np.allclose(table["temp"], TEMPS_C):
        raise BenchError(f"{name}: temperatures {table['temp']} against {TEMPS_C}")
    return table


def positive(name, table, columns):
    for column in columns:
        if np.any(table[column] <= 0):
            raise BenchError(f"{name}: {column} not positive: {table[column]}")


def simulate_circuit(env, root, vdd, chop=False):
    run_deck("circuit", circuit_deck(env, root, chop))
    columns = [f"{name}_{half}" for name in ("iptat", "iref") for half in ("early", "late")]
    columns += ["iptat", "iref"] + [f"v_{node}" for node in NODES]
    if chop:
        columns += ["vos_p", "dveb"]
    settled = read("circuit", columns)
    check_circuit(settled, vdd, chop)
    return settled


def chopped_values(settled, blocks):
    # the loop's averages for vos_p and v_12, and the mirrors' copies against the pair's mean
    mirrors = blocks["mirrors"]
    return fit.chopped_terms(settled["vos_p"], settled["dveb"], blocks["pnp"]["dveb"], mirrors["i_a"],
                             mirrors["i_b"], mirrors["i_ipo"], mirrors["i_weight"])


def simulate_blocks(env, root, settled):
    run_deck("mirrors", mirrors_deck(env, settled))
    mirrors = read("mirrors", ("i_a", "i_b", "i_c", "i_d", "i_ipo", "i_irefo", "i_weight", "a", "m_p", "m_v"))
    positive("mirrors", mirrors, ("i_a", "i_b", "i_c", "i_d", "i_ipo", "i_irefo", "i_weight"))

    run_deck("pnp", pnp_deck(env, settled, mirrors))
    run_deck("res", res_deck(env, settled))
    run_deck("ota", ota_deck(env, root, settled))
    blocks = {
        "pnp": read("pnp", ("veb_q1", "veb_q3", "dveb")),
        "res": read("res", ("r1", "r2")),
        "ota": read("ota", ("vos_p", "vos_v", "vos_p_unity", "vos_v_unity", "gate_p", "gate_v")),
        "mirrors": mirrors,
    }
    positive("pnp", blocks["pnp"], ("veb_q1", "veb_q3", "dveb"))
    positive("res", blocks["res"], ("r1", "r2"))
    for name, node in (("gate_p", "v_gp"), ("gate_v", "v_gv")):
        gap = np.max(np.abs(blocks["ota"][name] - settled[node]))
        if gap > GATE_TOLERANCE_V:
            raise BenchError(f"ota: the servo left {name} {gap * 1e3:.3g} mV from the loop's gate line")
    return blocks


def simulate_model(osdi, params):
    run_deck("model", model_deck(osdi, params))
    model = read("model", ("iptat", "iref"))
    positive("model", model, ("iptat", "iref"))
    rho_model = model["iref"] / model["iptat"]
    rho_python = fit.rho(params, model["temp"])
    if np.any(np.abs(rho_model / rho_python - 1.0) > MODEL_AGREEMENT):
        raise BenchError(f"compiled model gives rho {rho_model}, its equations {rho_python}")
    return rho_model


def write_report(path, corner, columns, residuals, cpu_s):
    lines = [f"corner {corner}", ""]
    lines.append(" ".join(f"{name:>16}" for name in columns))
    lines += [" ".join(f"{value:16.6f}" for value in row) for row in np.column_stack(list(columns.values()))]
    lines += ["", "largest change of rho when one fitted term is replaced by its block run, %"]
    lines += [f"{name:>8} {value:.6f}" for name, value in residuals.items()]
    lines += ["", f"cpu {cpu_s:.1f} s"]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the polar_gauge model at the corner and compare it with the circuit")
    parser.add_argument("--chop", action="store_true",
                        help="chopped mode: chop running at 50 kHz, every figure averaged over whole periods")
    args = parser.parse_args(argv)

    started = time.process_time()
    env = corner_environment()
    root = Path.cwd()
    # a stale build shows up as a compiled rho that differs from the fit's own
    osdi = root / "build" / "polar_gauge.osdi"
    if not osdi.is_file():
        raise BenchError(f"{osdi} missing: run make model")
    os.chdir(env["SIGNOFF_DIR"])

    settled = simulate_circuit(env, root, float(env["SIGNOFF_VDD"]), args.chop)
    blocks = simulate_blocks(env, root, settled)
    temps = settled["temp"]
    params = fit.fit_model(blocks)
    chopped = None
    if args.chop:
        chopped = chopped_values(settled, blocks)
        params = fit.with_curves(params, temps, chopped)
    rho_model = simulate_model(osdi, params)

    rho_circuit = settled["iref"] / settled["iptat"]
    measured = fit.measured_terms(blocks, temps)
    measured.update(chopped or {})
    rho_blocks = fit.currents(measured)[2]
    residuals = fit.term_residuals_pct(params, blocks, temps, chopped)
    error_pct = np.abs(rho_model / rho_circuit - 1.0) * 100.0
    ota = blocks["ota"]
    loop = {"p": settled["v_b"] - settled["v_a"], "v": settled["v_d"] - settled["v_c"]}

    columns = {"temp_c": temps, "rho_circuit": rho_circuit, "rho_model": rho_model,
               "err_pct": (rho_model / rho_circuit - 1.0) * 100.0,
               "blocks_pct": (rho_blocks / rho_circuit - 1.0) * 100.0}
    if args.chop:
        columns["vos_p_avg_uv"] = chopped["vos_p"] * 1e6
        columns["v_12_avg_uv"] = chopped["v_12"] * 1e6
        columns["a_pair_mean"] = chopped["a"]
        columns["m_p_pair_mean"] = chopped["m_p"]
    for name in ("v",) if args.chop else ("p", "v"):
        columns[f"vos_{name}_loop_uv"] = loop[name] * 1e6
        columns[f"vos_{name}_gate_uv"] = ota[f"vos_{name}"] * 1e6
        columns[f"vos_{name}_unity_uv"] = ota[f"vos_{name}_unity"] * 1e6
    cpu_s = time.process_time() - started + children_cpu()
    mode = "chopped" if args.chop else "static"
    write_report(REPORT_FILE, f"{env['SIGNOFF_CORNER']}, {mode}", columns, residuals, cpu_s)
    fit.save_params(PARAMS_FILE, params, corner=env["SIGNOFF_CORNER"], vdd=float(env["SIGNOFF_VDD"]), mode=mode,
                    temps_c=temps.tolist(), rho_circuit=rho_circuit.tolist(), rho_model=rho_model.tolist(),
                    ratio_err_pct=float(np.max(error_pct)), term_residuals_pct=residuals)

    print(f"ratio_err_pct = {np.max(error_pct):.8g}")
    print(f"blocks_err_pct = {np.max(np.abs(columns['blocks_pct'])):.8g}")
    for name, value in residuals.items():
        print(f"term_{name}_pct = {value:.8g}")
    if args.chop:
        print(f"vos_p_avg_max_uv = {np.max(np.abs(chopped['vos_p'])) * 1e6:.8g}")
        print(f"v_12_avg_max_uv = {np.max(np.abs(chopped['v_12'])) * 1e6:.8g}")
    for name in ("v",) if args.chop else ("p", "v"):
        print(f"vos_{name}_gate_gap_uv = {np.max(np.abs(ota[f'vos_{name}'] - loop[name])) * 1e6:.8g}")
        print(f"vos_{name}_unity_gap_uv = {np.max(np.abs(ota[f'vos_{name}_unity'] - loop[name])) * 1e6:.8g}")
    return 0


def children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, FitError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
