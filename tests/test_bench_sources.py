# Bench sources and loads at the block pins

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


jitter = load("jitter")
jitter_pwl = load("jitter_pwl")
model = load("model")
trim_order = load("trim_order")

# Block inputs that only a kit cell or the bias cell may drive
BLOCK_INPUTS = {"enable", "bias_enable", "hold", "dn", "ib_ring", "ib_amp", "ib_pump", "ib_comp",
                "trim0", "trim1", "trim2", "trim3", "trim4"}
BENCH_PARTS = ("v", "i", "b", "r", "l")


def elements(deck):
    """Element lines of a deck with their continuations joined, lower case."""
    lines = []
    for line in deck.lower().splitlines()[1:]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith(("*", ".")):
            lines.append(line)
    return [line.split() for line in lines]


def ideal_parts_on_inputs(deck):
    return [words[0] for words in elements(deck)
            if words[0].startswith(BENCH_PARTS) and BLOCK_INPUTS & set(words[1:3])]


def instances(deck, cell):
    return [words for words in elements(deck) if words[0].startswith("x") and words[-1] == cell]


def decks(tmp_path):
    return {
        "jitter transient": jitter.transient_deck(tmp_path, "h.spice", "n.spice", 1.8),
        "jitter noise": jitter.noise_deck(tmp_path, "h.spice", "n.spice", 1.8),
        "jitter_pwl long": jitter_pwl.long_deck(tmp_path, "h.spice", "n.spice", 1.8, 1e-3, "noise.txt"),
        "model slow blocks": "* model\n" + "\n".join(model.slow_circuit_lines("h.spice", "n.spice", 1.8)),
        "model fast": model.fast_circuit("h.spice", "n.spice", 1.8),
        "fast": (ROOT / "benches" / "fast.sp").read_text(),
    }


def test_old_ideal_parts_are_found():
    deck = "* title\nVenable enable 0 pwl(0 0 1u 0 1.005u 1.8)\nRring ib_ring 0 100k\nIib vdd ib_ring 5u\n"
    assert ideal_parts_on_inputs(deck) == ["venable", "rring", "iib"]
    assert ideal_parts_on_inputs("* title\nRring ib_ring_x 0 100k\nC1 enable 0 1f\n") == []


def test_no_ideal_part_drives_a_block_input(tmp_path):
    for name, deck in decks(tmp_path).items():
        print(f"checking the {name} deck")
        assert ideal_parts_on_inputs(deck) == [], name


def test_ring_bias_comes_from_the_bias_cell_into_a_diode(tmp_path):
    for name, deck in decks(tmp_path).items():
        print(f"checking the {name} deck")
        bias = instances(deck, "bias")
        assert len(bias) == 1, name
        assert bias[0][-2] == "ib_ring", name
        diodes = [words for words in elements(deck)
                  if words[0].startswith("x") and words[1:3] == ["ib_ring", "ib_ring"]
                  and words[5] == "sky130_fd_pr__nfet_01v8"]
        ring = [words for words in elements(deck) if words[0].startswith("x") and "ib_ring" in words[1:4]
                and words[-1] in ("fast_osc", "ring")]
        assert len(diodes) + len(ring) == 1, name


def test_sclk_drives_the_sampler_and_the_logic_flop(tmp_path):
    for name, deck in decks(tmp_path).items():
        if "fast" in name:
            continue
        print(f"checking the {name} deck")
        flops = [words for words in instances(deck, "sky130_fd_sc_hd__dfxtp_1") if words[1] == "sclk"]
        assert len(flops) == 2, name


# Whole-circuit decks around the logic

def top_decks(tmp_path):
    return {
        "top": (ROOT / "benches" / "top.sp").read_text(),
        "trim_order top": trim_order.top_deck(tmp_path, "h.spice", "n.spice"),
    }


def logic_inputs(deck):
    """Analog nodes of the one adc_bridge group that feeds the logic."""
    found = [words for words in elements(deck) if words[0] == "ain"]
    assert len(found) == 1, f"{len(found)} ain lines"
    text = " ".join(found[0])
    return text[text.index("[") + 1:text.index("]")].split()


def drivers(deck, node):
    """Bench sources and kit buffers whose output is node."""
    found = [words[0] for words in elements(deck) if words[0].startswith("v") and words[1] == node]
    found += [words[0] for words in instances(deck, "sky130_fd_sc_hd__buf_2") if words[6] == node]
    return found


def test_no_ideal_part_drives_a_block_input_of_the_top_decks(tmp_path):
    for name, deck in top_decks(tmp_path).items():
        print(f"checking the {name} deck")
        assert ideal_parts_on_inputs(deck) == [], name


def test_every_logic_input_has_one_driver(tmp_path):
    for name, deck in top_decks(tmp_path).items():
        inputs = logic_inputs(deck)
        print(f"{name} deck, logic inputs {inputs}")
        assert len(inputs) == 12, name
        for node in inputs:
            assert len(drivers(deck, node)) == 1, f"{name}: {node} has drivers {drivers(deck, node)}"


def test_xor_mode_is_tied_low(tmp_path):
    for name, deck in top_decks(tmp_path).items():
        for bit in (1, 0):
            node = f"xor_mode{bit}"
            assert node in logic_inputs(deck), name
            sources = [words for words in elements(deck) if words[0].startswith("v") and words[1] == node]
            print(f"{name} deck: {' '.join(sources[0]) if sources else 'no source'}")
            assert [words[2:] for words in sources] == [["0", "0"]], name
