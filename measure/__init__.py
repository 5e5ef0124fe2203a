"""Measurements that Cruvia's benches hand to Python: linearity and settling."""


def print_figures(found):
    """Print each figure as 'name = number', the form that the sign-off reads."""
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
