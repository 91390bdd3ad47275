"""Figures and progress lines as every bench post prints them"""


def figure(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def progress(text):
    # figures are the only lines with an equals sign
    print(text.replace("=", ":"))
