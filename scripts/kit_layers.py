from xml.etree import ElementTree

UNREADABLE = (OSError, ElementTree.ParseError)


# layer numbers by their names in the kit's layer properties
def read(path):
    root = ElementTree.parse(path).getroot()
    numbers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        if layer.strip().isdigit() and datatype.strip().isdigit():
            numbers.setdefault(name.strip(), (int(layer), int(datatype)))
    return numbers
