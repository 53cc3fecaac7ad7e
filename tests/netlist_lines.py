def device(source, name):
    # one kit device line, its nets and its sizes
    line = next(line for line in source.splitlines() if line.split()[:1] == [name])
    words = line.split("$")[0].split()
    sizes = dict(word.split("=") for word in words if "=" in word)
    return [word for word in words[1:] if "=" not in word], sizes
