import math
from pathlib import Path

import pytest

from cedra import noise
from cedra.waveform import DataError

CASES = Path(__file__).resolve().parent / "cases"
DEVICES = CASES / "noise_devices.txt"
MOS_PARTS = ("id", "1overf", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")


def devices_text(shares, total=2e-4):
    # Same layout as ngspice's print of the noise2 plot, each device split evenly between thermal and flicker
    entries = [("onoise_total", total), ("inoise_total", total * 0.1)]
    for element, share in shares.items():
        value = math.sqrt(share / 100) * total
        if element.startswith("m."):
            entries.append((f"onoise_total.{element}", value))
            for part in MOS_PARTS:
                entries.append((f"onoise_total.{element}.{part}", value / math.sqrt(2) if part in ("id", "1overf") else 0.0))
        else:
            entries.append((f"onoise_total_{element}", value))
            entries += [(f"onoise_total_{element}_thermal", value), (f"onoise_total_{element}_1overf", 0.0)]
    return "\n".join(f"{name} = {value:.10e}" for name, value in sorted(entries)) + "\n"


def edited(tmp_path, change):
    path = tmp_path / "noise_devices.txt"
    path.write_text(change(DEVICES.read_text()))
    return path


# RECORD OF THE CASE

def test_devices_of_the_case():
    record = noise.read_devices(DEVICES)
    assert record.total == pytest.approx(2e-4, rel=1e-9)
    assert sorted(record.powers) == [
        "rstrip",
        "xchannel.xbias.xmn7",
        "xchannel.xcsa.xamp.xm1",
        "xchannel.xcsa.xamp.xm4",
        "xchannel.xdac.xsink0_1_1",
        "xchannel.xdac.xsource1",
        "xchannel.xshaper.xnet.xrn",
    ]
    assert record.share_pct(record.powers["xchannel.xshaper.xnet.xrn"]) == pytest.approx(10.0, rel=1e-8)


def test_block_shares_of_the_case():
    shares = noise.block_shares(noise.read_devices(DEVICES))
    assert shares == {
        "CSA amplifier": pytest.approx(50.0, rel=1e-8),
        "feedback network": 0.0,
        "shaper amplifier": 0.0,
        "shaper network": pytest.approx(10.0, rel=1e-8),
        "trim DAC": pytest.approx(25.0, rel=1e-8),
        "bias": pytest.approx(5.0, rel=1e-8),
        "discriminator": 0.0,
        "anything else": pytest.approx(10.0, rel=1e-8),
    }


def test_leading_devices_of_the_case():
    leading = noise.leading_devices(noise.read_devices(DEVICES), 3)
    assert [device for device, _ in leading] == ["xchannel.xcsa.xamp.xm1", "xchannel.xcsa.xamp.xm4", "xchannel.xdac.xsource1"]
    assert [share for _, share in leading] == [pytest.approx(30.0, rel=1e-8), pytest.approx(20.0, rel=1e-8), pytest.approx(15.0, rel=1e-8)]


@pytest.mark.parametrize("first, second", [(12.0, 8.0), (8.0, 12.0)])
def test_leading_devices_in_both_orders(tmp_path, first, second):
    path = tmp_path / "noise_devices.txt"
    path.write_text(devices_text({
        "m.xchannel.xcsa.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt": first,
        "m.xchannel.xcsa.xamp.xm4.msky130_fd_pr__nfet_01v8": second,
        "rstrip": 100 - first - second,
    }))
    leading = noise.leading_devices(noise.read_devices(path), 2)
    assert leading[0] == ("rstrip", pytest.approx(80.0, rel=1e-8))
    expected = "xchannel.xcsa.xamp.xm1" if first > second else "xchannel.xcsa.xamp.xm4"
    assert leading[1] == (expected, pytest.approx(12.0, rel=1e-8))


# GROUPING BY INSTANCE PATH

@pytest.mark.parametrize(
    "element, path",
    [
        ("m.xchannel.xcsa.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt", "xchannel.xcsa.xamp.xm1"),
        ("r.xchannel.xshaper.xnet.xrn.rbody", "xchannel.xshaper.xnet.xrn"),
        ("m.xload.x0.msky130_fd_pr__pfet_01v8_hvt", "xload.x0"),
        ("rstrip", "rstrip"),
    ],
)
def test_instance_of_an_element(element, path):
    assert noise.instance(element) == path


@pytest.mark.parametrize(
    "path, name",
    [
        ("xchannel.xcsa.xamp.xm4", "CSA amplifier"),
        ("xchannel.xcsa.xfb.xmf", "feedback network"),
        ("xchannel.xshaper.xamp.xm1", "shaper amplifier"),
        ("xchannel.xshaper.xnet.xndio", "shaper network"),
        ("xchannel.xdac.xsink5_32_4", "trim DAC"),
        ("xchannel.xbias.xmn7", "bias"),
        ("xchannel.xdisc.xminp", "discriminator"),
        ("xchannel.xdac2.xm1", "anything else"),
        ("xchannel.xdacs", "anything else"),
        ("xload.x0", "anything else"),
        ("rstrip", "anything else"),
    ],
)
def test_block_of_an_instance(path, name):
    assert noise.block(path) == name


def test_trim_share_follows_the_dac_instance(tmp_path):
    path = tmp_path / "noise_devices.txt"
    path.write_text(devices_text({
        "m.xchannel.xdac.xnew.msky130_fd_pr__nfet_01v8": 30.0,
        "m.xchannel.xdac2.xm1.msky130_fd_pr__nfet_01v8": 20.0,
        "m.xchannel.xcsa.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt": 50.0,
    }))
    assert noise.block_shares(noise.read_devices(path))[noise.TRIM_DAC] == pytest.approx(30.0, rel=1e-8)


# RECORDS THAT MUST FAIL

def drop_device(text, name):
    return "".join(line + "\n" for line in text.splitlines() if not line.startswith(f"onoise_total.m.{name}"))


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: drop_device(text, "xchannel.xbias.xmn7"), "add up to 95.000 %"),
        (lambda text: text.replace("onoise_total = 2.0000000000e-04", "onoise_total = 1.0000000000e-04"), "add up to 400.000 %"),
        (lambda text: text.replace("onoise_total = 2.0000000000e-04", "onoise_total = 1.9800000000e-04"), "add up to 102.030 %"),
        (lambda text: text.replace("onoise_total = 2.0000000000e-04\n", ""), "no onoise_total"),
        (lambda text: text.replace("onoise_total = 2.0000000000e-04", "onoise_total = 0.0000000000e+00"), "not positive"),
        (lambda text: text.replace("onoise_total = 2.0000000000e-04", "onoise_total = nan"), "not a finite rms voltage"),
        (lambda text: text.replace("onoise_total = 2.0000000000e-04", "onoise_total = -2.0000000000e-04"), "not a finite rms voltage"),
        (lambda text: text.replace("onoise_total = 2.0000000000e-04", "onoise_total = 2.0e-04x"), "not numeric"),
        (lambda text: text + "Error: no such vector onoise_total\n", "not 'name = value'"),
        (lambda text: text + "frequency = 1.0e+02\n", "not a noise total"),
        (lambda text: text + "onoise_totalx = 1.0e-06\n", "not a noise total"),
        (lambda text: text + "onoise_total_rstrip = 1.0e-06\n", "given twice"),
        (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("onoise")) + "\n", "no onoise_total entries"),
        (lambda text: "\n".join(line for line in text.splitlines() if line.startswith(("inoise", "onoise_total ="))) + "\n", "no device entry"),
        (lambda text: text.replace("xsource1.msky130_fd_pr__pfet_01v8.1overf = 4.8989794856e-05", "xsource1.msky130_fd_pr__pfet_01v8.1overf = 9.7979589712e-05"), "parts of onoise_total.m.xchannel.xdac.xsource1"),
        (lambda text: "", "no onoise_total entries"),
    ],
)
def test_bad_records_fail(tmp_path, change, message):
    with pytest.raises(DataError, match=message):
        noise.read_devices(edited(tmp_path, change))


def test_missing_record_fails(tmp_path):
    with pytest.raises(DataError, match="missing"):
        noise.read_devices(tmp_path / "noise_code0_devices.txt")


def test_doubled_dac_device_is_seen(tmp_path):
    # A device counted twice would put the sum 10 % over, far outside the tolerance
    path = edited(tmp_path, lambda text: text + "onoise_total.m.xchannel.xdac.xcopy.msky130_fd_pr__nfet_01v8 = 6.3245553203e-05\n")
    with pytest.raises(DataError, match="add up to 110.000 %"):
        noise.read_devices(path)
