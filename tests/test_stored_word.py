import ctypes
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import select_masks as bench  # noqa: E402
from fw.bringup import PLL_ERR_MASK, PLL_ERR_STORED, PLL_OK, Bus, decode, load  # noqa: E402
from model import search  # noqa: E402

VECTOR = CASES / "stored_words.txt"
DESIGN_LOG = CASES / "select" / "select_tt.log"


def vector():
    rows = []
    for line in VECTOR.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        word, result = int(fields[0], 16), fields[1]
        if result == "ok":
            rows.append((word, result, int(fields[2], 16), int(fields[3])))
        elif result in ("refused", "count"):
            rows.append((word, result, None, None))
        else:
            raise ValueError(f"unparsed vector line {line!r}")
    return rows


# ---- CRC AND THE PYTHON DECODER ----

def test_crc8_check_value():
    # CRC-8 with polynomial 0x07 over the ASCII digits 1 to 9 is 0xF4
    assert search.crc8(b"123456789") == 0xF4
    assert search.crc8(b"") == 0x00


def test_vector_in_the_python_decoder():
    rows = vector()
    assert {result for _, result, _, _ in rows} == {"ok", "refused", "count"}
    for word, result, mask, icp in rows:
        if result == "ok":
            assert search.decode(word) == (mask, icp), f"{word:#010x}"
            assert search.encode(mask, icp) == word
        else:
            with pytest.raises(search.SearchError):
                search.decode(word)


def test_every_single_and_double_bit_error_is_refused():
    word = search.encode(0x7747, 1)
    for first in range(32):
        with pytest.raises(search.SearchError):
            search.decode(word ^ 1 << first)
        for second in range(first + 1, 32):
            with pytest.raises(search.SearchError):
                search.decode(word ^ 1 << first ^ 1 << second)


def test_encoder_refuses_a_wrong_count_or_icp():
    with pytest.raises(search.SearchError):
        search.encode(0x01FF, 1)
    with pytest.raises(search.SearchError):
        search.encode(0x03FF, 4)


# ---- C DECODER ----

def build(directory):
    if shutil.which("gcc") is None:
        pytest.fail("gcc is not installed")
    library = directory / "libpll_bringup.so"
    built = subprocess.run(["gcc", "-std=c99", "-O2", "-Wall", "-Wextra", "-Werror", "-shared", "-fPIC",
                            "-o", str(library), str(ROOT / "fw" / "pll_bringup.c")], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    return library


@pytest.fixture(scope="module")
def library_path(tmp_path_factory):
    return build(tmp_path_factory.mktemp("fw"))


@pytest.fixture(scope="module")
def library(library_path):
    return load(library_path)


def test_vector_in_the_c_decoder(library):
    expected = {"refused": PLL_ERR_STORED, "count": PLL_ERR_MASK}
    for word, result, mask, icp in vector():
        code, stored = decode(library, word)
        if result == "ok":
            assert (code, stored.mask, stored.icp) == (PLL_OK, mask, icp), f"{word:#010x}"
        else:
            assert code == expected[result], f"{word:#010x} gave {code}"
            assert (stored.mask, stored.icp) == (0, -1)


def test_c_decoder_takes_every_encoded_mask(library):
    for mask in search.all_masks():
        for icp in (0, 3):
            code, stored = decode(library, search.encode(mask, icp))
            assert (code, stored.mask, stored.icp) == (PLL_OK, mask, icp)


def test_c_decoder_agrees_with_the_python_decoder_on_random_words(library):
    rng = np.random.default_rng(5)
    words = list(rng.integers(0, 1 << 32, 3000, dtype=np.uint64))
    words += [search.encode(mask, 1) ^ (1 << int(bit)) for mask, bit in
              zip(search.all_masks()[::50], rng.integers(0, 32, 200))]
    for word in map(int, words):
        code, stored = decode(library, word)
        try:
            expected = search.decode(word)
        except search.SearchError:
            assert code in (PLL_ERR_STORED, PLL_ERR_MASK), f"word {word:#010x} taken"
            assert (stored.mask, stored.icp) == (0, -1)
        else:
            assert (code, stored.mask, stored.icp) == (PLL_OK, *expected)


def test_refused_word_never_reaches_the_mask_register(library):
    registers, writes = {0x0C: 0x03FF, 0x04: 0}, []

    def read(address):
        return 0x64170001 if address == 0x14 else registers.get(address, 0)

    def write(address, data):
        writes.append((address, data))

    code, stored = decode(library, 0x1301FF03)
    assert code == PLL_ERR_STORED
    bus = Bus(Bus._fields_[0][1](read), Bus._fields_[1][1](write), Bus._fields_[2][1](lambda cycles: None))
    status = ctypes.c_uint32(0)
    assert library.pll_bringup(ctypes.byref(bus), ctypes.byref(stored), ctypes.byref(status)) == PLL_ERR_MASK
    assert writes == []


# ---- ROUND TRIP FROM THE SELECT BENCH TO THE REGISTER ----

def run_roundtrip(tmp_path, library_path, word):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not installed")
    import logic
    from cocotb_tools.runner import get_runner

    # the runner hands the simulator this process's own path, so the case module must be on it
    if str(CASES / "select") not in sys.path:
        sys.path.insert(0, str(CASES / "select"))
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in logic.SOURCES], hdl_toplevel="pll_ctrl",
                 includes=[ROOT / "rtl"], build_dir=tmp_path / "sim", timescale=("1ps", "1ps"), always=True,
                 log_file=tmp_path / "build.log")
    results = tmp_path / "roundtrip.json"
    xml = tmp_path / "results.xml"
    try:
        runner.test(hdl_toplevel="pll_ctrl", test_module="stored_roundtrip", build_dir=tmp_path / "sim",
                    test_dir=tmp_path, seed=1,
                    extra_env={"SELECT_WORD": f"{word:#010x}", "SELECT_RESULTS": str(results),
                               "LOGIC_FIRMWARE": str(library_path), "LOGIC_RESULTS": str(tmp_path / "logic.jsonl")},
                    results_xml=str(xml), log_file=tmp_path / "sim.log")
    except SystemExit:
        # the runner exits when a case fails; the results file says which
        pass
    cases, failed = read_xml(xml)
    assert cases == ["stored_word_to_mask"], cases
    return failed, json.loads(results.read_text()) if results.is_file() else None


def read_xml(path):
    from xml.etree import ElementTree

    root = ElementTree.parse(path).getroot()
    cases = [case.get("name") for case in root.iter("testcase")]
    failed = [case.get("name") for case in root.iter("testcase")
              if case.find("failure") is not None or case.find("error") is not None]
    return cases, failed


def chosen_word():
    """A chosen mask of the bench's log that shows its load in the register and changes when its bytes swap."""
    words = bench.stored_words(DESIGN_LOG.read_text())
    for seed in sorted(words):
        mask, icp, word = words[seed]["chosen"]
        if mask != (1 << search.K_SEL) - 1 and mask & 0xFF != mask >> 8:
            assert search.encode(mask, icp) == word
            return mask, icp, word
    pytest.fail("the design log holds no chosen mask other than the reset mask with unequal bytes")


def test_chosen_mask_reaches_the_mask_register(tmp_path, library_path):
    mask, icp, word = chosen_word()
    failed, record = run_roundtrip(tmp_path, library_path, word)
    assert not failed, failed
    assert record["decoded_mask"] == mask and record["decoded_icp"] == icp
    assert record["result"] == PLL_OK
    assert record["mask_register"] == record["mask_pins"] == mask
    assert record["icp_pins"] == icp


@pytest.mark.parametrize("damage", ["swap", "move"])
def test_damaged_chosen_word_is_refused_before_the_register(tmp_path, library_path, damage):
    mask, icp, word = chosen_word()
    if damage == "swap":
        damaged = word & 0xFFFF0000 | (word & 0xFF) << 8 | (word >> 8) & 0xFF
    else:
        low = [bit for bit in range(16) if mask >> bit & 1]
        high = [bit for bit in range(16) if not mask >> bit & 1]
        damaged = word ^ 1 << low[0] ^ 1 << low[1] ^ 1 << high[0] ^ 1 << high[1]
    assert damaged != word
    with pytest.raises(search.SearchError):
        search.decode(damaged)
    failed, record = run_roundtrip(tmp_path, library_path, damaged)
    assert failed == ["stored_word_to_mask"] and record is None
    assert f"the C decoder refused word {damaged:#010x} with {PLL_ERR_STORED}" in (tmp_path / "sim.log").read_text()
