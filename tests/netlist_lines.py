def device(source, name):
    # one kit device line, its nets and its sizes
    line = next(line for line in source.splitlines() if line.split()[:1] == [name])
    words = line.split("$")[0].split()
    sizes = dict(word.split("=") for word in words if "=" in word)
    return [word for word in words[1:] if "=" not in word], sizes


def subcircuit(source, name):
    # the lines of one subcircuit, without its .subckt and .ends lines
    lines = source.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index].split()[:1] == [".ends"])
    return "\n".join(lines[start + 1:end])
