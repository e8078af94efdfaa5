import re


def divider_codes(path):
    # the divider code of each power code, from the .param line that every bench includes
    with open(path) as handle:
        text = handle.read()
    found = dict((int(k), v) for k, v in re.findall(r"\bdiv_pwr([0-3])\s*=\s*(\S+)", text))
    if sorted(found) != [0, 1, 2, 3]:
        raise ValueError(f"{path} gives divider codes for power codes {sorted(found)}, not 0 to 3")
    codes = {}
    for pcode, value in found.items():
        if not re.fullmatch(r"[0-7]", value):
            raise ValueError(f"divider code '{value}' for power code {pcode} is not 0 to 7")
        codes[pcode] = int(value)
    return codes
