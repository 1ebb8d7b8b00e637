from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOOP_DECK = ROOT / "benches" / "loop.sp"
BUFFER_LINE = "xdut vdd 0 ref vout vsense kindly_load"
MODEL_LINE = "Nmodel vdd 0 ref vout vsense vdd vdd 0 0 0 0 0 0 kindly_load_fit"


class DeckError(ValueError):
    pass


def loop_deck(preamble, device, cload):
    """The loop bench's deck with its buffer line replaced by device, for one load."""
    lines = LOOP_DECK.read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if not line.lower().startswith(".include"))
    if BUFFER_LINE not in body:
        raise DeckError(f"{LOOP_DECK} has no line '{BUFFER_LINE}' to replace")
    body = body.replace(BUFFER_LINE, device)
    return f"* kindly_load loop gain, {device.split()[-1]}\n{preamble}\n.param cload={cload:.6g}\n{body}\n"


def model_preamble(osdi, card):
    return f".control\npre_osdi {osdi}\n.endc\n{card}"
