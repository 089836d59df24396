from gistwire.nets.names import normalise, pin_name


def test_bus_bit_spellings_agree():
    spellings = {normalise(name) for name in ("\\baud[0] ", "baud\\[0\\]", "baud[0]")}
    assert spellings == {"baud[0]"}
    others = {normalise(name) for name in ("baud[1]", "baud\\[10\\]", "\\baud_0 ", "baud0")}
    assert len(others) == 4
    assert "baud[0]" not in others
    assert normalise("_000_") == "_000_"


def test_pin_names_split_at_the_last_delimiter():
    assert pin_name("_673_:Y") == ("_673_", "Y")
    assert pin_name("u\\:1:A") == ("u:1", "A")
    assert pin_name("baud\\[0\\]") == (None, "baud[0]")
    assert pin_name("top/u1.A", delimiter=".") == ("top/u1", "A")
