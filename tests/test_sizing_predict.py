"""The sizing's predictions against ngspice on the generated netlist, and refused device tables."""

import math

import pytest

from horizon_rx.sizing import predict, simulate
from horizon_rx.sizing.devices import SizingError, read_table
from horizon_rx.sizing.tia import CLOAD, CPD, Capacitor, Resistor

BENCH = f"""
Vdd vdd 0 {{vdd}}
Vpd pd 0 0
Iin 0 in dc 0 ac 1
Cpd in 0 {CPD:g}
Cload out 0 {CLOAD:g}
Xdut in out pd vdd 0 tia
"""

OP = """.control
op
let supply = -i(vdd)
print supply
.endc
.end
"""

AC = """.control
ac dec 200 1meg 100g
meas ac zt_ohm find vm(out) at=100meg
let level = zt_ohm / sqrt(2)
meas ac bw_hz when vm(out)=level fall=1 from=100meg
.endc
.end
"""

# Up to the bandwidth of the ac run. ngspice's own total reads nan at some corners, so
# the input-referred spectrum is integrated instead.
NOISE = """.control
noise v(out) Iin dec 1000 1meg {bandwidth}
setplot noise1
let power = integ(inoise_spectrum * inoise_spectrum)
let irn = sqrt(power[length(power) - 1])
print irn
.endc
.end
"""


def deck(corner, netlist, control):
    return simulate.header(corner) + f".include {netlist}\n" + BENCH + control


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    text = predict.netlist()
    path = tmp_path_factory.mktemp("netlist") / "tia.spice"
    path.write_text(text)
    return path, text


@pytest.fixture(scope="module")
def table():
    return read_table(predict.TABLE)


@pytest.fixture(scope="module")
def typical(netlist, table, tmp_path_factory):
    path, text = netlist
    folder = tmp_path_factory.mktemp("typical")
    measured = simulate.run(deck("tt", path, OP), folder / "op", expect=["supply"])
    measured.update(simulate.run(deck("tt", path, AC), folder / "ac", expect=["zt_ohm", "bw_hz"]))
    noise = NOISE.format(bandwidth=measured["bw_hz"])
    measured.update(simulate.run(deck("tt", path, noise), folder / "noise", expect=["irn"]))
    return predict.predict("tt", folder, table=table, text=text), measured


@pytest.mark.parametrize("figure, predicted, measured", [
    ("transimpedance", lambda p: p.gain.zt_ohm(), lambda m: m["zt_ohm"]),
    ("bandwidth", lambda p: p.bandwidth, lambda m: m["bw_hz"]),
    ("power", lambda p: p.power(), lambda m: m["supply"] * simulate.CORNERS["tt"].vdd),
    ("noise", lambda p: p.noise, lambda m: m["irn"]),
])
def test_prediction_agrees_with_ngspice_at_tt(typical, figure, predicted, measured):
    prediction, figures = typical
    predict.agreement(predicted(prediction), measured(figures), 0.20)


def test_hand_operating_point_agrees_with_ngspice_at_tt(typical):
    prediction, figures = typical
    predict.agreement(prediction.point.supply(), figures["supply"], 0.20)


def test_supply_current_agrees_with_the_netlist_at_ff_hot(netlist, table, tmp_path):
    path, text = netlist
    measured = simulate.run(deck("ff_hot", path, OP), tmp_path / "op", expect=["supply"])
    prediction = predict.predict("ff_hot", tmp_path, table=table, text=text)
    predict.agreement(prediction.supply(), measured["supply"], 0.05)


@pytest.mark.parametrize("ratio", [1.049, 0.951])
def test_agreement_passes_inside_the_bound(ratio):
    assert predict.agreement(3.9e-3 * ratio, 3.9e-3, 0.05) == pytest.approx(ratio - 1)


@pytest.mark.parametrize("ratio", [1.051, 0.949])
def test_agreement_fails_just_past_the_bound(ratio):
    with pytest.raises(SizingError, match="past 5%"):
        predict.agreement(3.9e-3 * ratio, 3.9e-3, 0.05)


def test_agreement_refuses_a_missing_figure():
    with pytest.raises(SizingError, match="cannot compare"):
        predict.agreement(math.nan, 3.9e-3, 0.05)


def _rows(path):
    return path.read_text().splitlines(keepends=True)


def _first_row(lines):
    return next(index for index, line in enumerate(lines) if line.startswith("nmos,"))


def test_garbled_table_row_fails(tmp_path):
    lines = _rows(predict.TABLE)
    index = _first_row(lines)
    lines[index] = lines[index].replace(",0.000,", ",0.0#0,", 1)
    (tmp_path / "table.csv").write_text("".join(lines))
    with pytest.raises(SizingError, match=f"line {index + 1} holds a field that is not a number"):
        read_table(tmp_path / "table.csv")


def test_short_table_row_fails(tmp_path):
    lines = _rows(predict.TABLE)
    index = _first_row(lines)
    lines[index] = lines[index].rsplit(",", 1)[0] + "\n"
    (tmp_path / "table.csv").write_text("".join(lines))
    with pytest.raises(SizingError, match=f"line {index + 1} has 19 fields"):
        read_table(tmp_path / "table.csv")


def test_missing_table_row_fails(tmp_path):
    lines = _rows(predict.TABLE)
    del lines[_first_row(lines) + 3]
    (tmp_path / "table.csv").write_text("".join(lines))
    with pytest.raises(SizingError, match="rows of nmos at L 0.13 um at tt, not one at each"):
        read_table(tmp_path / "table.csv")


def test_table_without_a_corner_fails(tmp_path):
    lines = [line for line in _rows(predict.TABLE) if not line.startswith("pmos,0.13,4.5,8,ss_hot,")]
    (tmp_path / "table.csv").write_text("".join(lines))
    with pytest.raises(SizingError, match="0 rows of pmos at L 0.13 um at ss_hot"):
        read_table(tmp_path / "table.csv")


def test_table_from_another_geometry_fails(tmp_path):
    lines = _rows(predict.TABLE)
    index = _first_row(lines)
    lines[index] = lines[index].replace("nmos,0.13,4.5,8,", "nmos,0.13,5,2,", 1)
    (tmp_path / "table.csv").write_text("".join(lines))
    with pytest.raises(SizingError, match="write the table again"):
        read_table(tmp_path / "table.csv")


def test_missing_table_fails_the_prediction(tmp_path):
    with pytest.raises(SizingError, match="no device table at absent.csv"):
        predict.predict("tt", tmp_path, table=tmp_path / "absent.csv", text="")


def test_netlist_without_a_branch_instance_fails(netlist, table, tmp_path):
    _, text = netlist
    lines = [line for line in text.splitlines() if not line.startswith("Xpb_sink ")]
    with pytest.raises(SizingError, match="no instance pb_sink of the bias branch"):
        predict.predict("tt", tmp_path, table=table, text="\n".join(lines) + "\n")


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(SizingError, match="unknown corner 'nokit_tt'"):
        predict.predict("nokit_tt", tmp_path)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_passives_follow_the_kit(corner, tmp_path):
    kit = predict.passives(corner)
    sizes = [(500, 9000), (1000, 1350), (2000, 550), (2000, 2000)]
    lines = [simulate.header(corner)]
    for index, (width, length) in enumerate(sizes):
        lines.append(f"V{index} a{index} 0 0.1")
        lines.append(f"XR{index} a{index} 0 0 rppd w={width / 1000:g}u l={length / 1000:g}u m=1 b=0")
    lines += ["Vc c 0 dc 0 ac 1", "XC c 0 cap_cmim w=16u l=16u m=1", ".control", "op"]
    lines += [f"let r{index} = -0.1 / i(v{index})\nprint r{index}" for index in range(len(sizes))]
    lines += ["ac lin 1 1g 1g", "let cmim = -imag(i(vc)) / (2 * pi * 1e9)", "print cmim", ".endc", ".end", ""]
    names = [f"r{index}" for index in range(len(sizes))] + ["cmim"]
    measured = simulate.run("\n".join(lines), tmp_path, expect=names)
    for index, (width, length) in enumerate(sizes):
        resistor = Resistor(width, length)
        assert kit.resistance(resistor) == pytest.approx(measured[f"r{index}"], rel=0.005)
    assert kit.capacitance(Capacitor(16000, 16000)) == pytest.approx(measured["cmim"], rel=0.005)


def test_model_card_without_a_parameter_fails(tmp_path):
    models = simulate.models() / "models"
    copy = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    copy.mkdir(parents=True)
    for name in ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib", "capacitors_mod.lib"):
        (copy / name).write_text((models / name).read_text())
    card = (models / "resistors_mod.lib").read_text()
    (copy / "resistors_mod.lib").write_text(card.replace("+rzspec=35e-6\n", ""))
    with pytest.raises(SizingError, match="rppd subcircuit has no parameter rzspec"):
        predict.passives("tt", pdk_root=tmp_path)
