from pathlib import Path

# the model blocks in the order in which every model deck holds them, each as itself or as its stand-in;
# the kit's seeded mismatch stream restarts in every deck, so a block then draws the same numbers in every
# deck of a sample and no two blocks draw the same ones
BLOCKS = ("bias", "ref_buffer", "ldo_core", "pass_device", "divider", "out_cap")

# numbers that one instance of a kit device draws from the stream in the kit's mismatch sections, counted
# on the kit: a MOSFET's card draws in every branch of its model card, not only in the one it takes
DEVICE_DRAWS = {"sg13_hv_nmos": 24, "sg13_hv_pmos": 24, "sg13_lv_nmos": 24, "sg13_lv_pmos": 24,
                "cap_cmim": 2, "rhigh": 3, "rppd": 3, "rsil": 3}
TERMS = 50


class DrawError(ValueError):
    pass


def subcircuits(netlist):
    """Cell names of the subcircuit cards of every subcircuit in a netlist."""
    cells, current = {}, None
    for raw in netlist.splitlines():
        line = raw.split(";")[0].strip().lower()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            current = cells.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and line[0] == "x":
            plain = [word for word in words if "=" not in word and word != "params:"]
            current.append(plain[-1])
    return cells


def count(cells, cell):
    """Numbers that one instance of a cell draws."""
    if cell in DEVICE_DRAWS:
        return DEVICE_DRAWS[cell]
    if cell not in cells:
        raise DrawError(f"{cell} is neither a subcircuit of the netlist nor a kit device of known draws")
    return sum(count(cells, inner) for inner in cells[cell])


def stand_in(block, draws):
    """A subcircuit that draws as many numbers as the block and loads nothing: resistors to ground on a node of
    its own, each value a sum of draws times zero."""
    lines = [f".subckt {block}_draws"]
    for k, start in enumerate(range(0, draws, TERMS)):
        terms = " + ".join(["agauss(0, 1, 1)"] * min(TERMS, draws - start))
        lines.append(f"r{k + 1} own 0 r='1g + 0 * ({terms})'")
    return "\n".join(lines + ["r0 own 0 1g", ".ends"]) + "\n"


def write_stand_ins(path, netlist, blocks=BLOCKS):
    cells = subcircuits(netlist)
    counts = {block: count(cells, block) for block in blocks}
    Path(path).write_text("".join(stand_in(block, draws) for block, draws in counts.items()))
    return counts


def instances(text):
    """Cell names of a deck's subcircuit and device cards, in their order, with continuations joined."""
    cards = []
    for line in text.splitlines()[1:]:
        line = line.split(";")[0].strip()
        if line.lower().startswith(".control"):
            break
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            cards.append(line)
    names = []
    for card in cards:
        words = [word for word in card.split() if "=" not in word]
        if card[0].lower() in "xmn" and len(words) >= 2:
            names.append(words[-1].lower())
    return names


def check_order(deck):
    """The blocks that a deck simulates, after checking that it opens with every block or its stand-in in order."""
    names = instances(Path(deck).read_text())
    if len(names) < len(BLOCKS) or any(name not in (block, f"{block}_draws") for name, block in zip(names, BLOCKS)):
        raise DrawError(f"{Path(deck).name} does not open with the model blocks, or their stand-ins, in the order {', '.join(BLOCKS)}")
    if any(name in BLOCKS or name.endswith("_draws") for name in names[len(BLOCKS):]):
        raise DrawError(f"{Path(deck).name} holds a model block after the common order")
    return [name for name in names[:len(BLOCKS)] if name in BLOCKS]
