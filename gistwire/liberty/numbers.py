def number(value):
    """Six significant digits, with no exponent where a plain number is as short."""
    text = f"{value:.6g}"
    return "0" if text == "-0" else text
