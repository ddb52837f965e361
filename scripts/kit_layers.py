from xml.etree import ElementTree


# layer numbers by their names in the kit's layer properties; fail takes the message when the file is unreadable
def read(path, fail):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        fail(f"cannot read {path}: {error}")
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
