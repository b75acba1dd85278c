def report(result):
    """Prints a check's item lines and its verdict line, and gives the exit code."""
    ok, message, lines = result
    for line in lines:
        print(line)
    print(message)
    return 0 if ok else 1
