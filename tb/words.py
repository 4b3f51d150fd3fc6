"""Packed register words."""


def pack(values, width):
    word = 0
    for k, value in enumerate(values):
        word |= int(value) << (width * k)
    return word


def unpack(word, width, count=8):
    word = int(word)
    return [(word >> (width * k)) & ((1 << width) - 1) for k in range(count)]


def bits(word, count):
    return [bool((int(word) >> k) & 1) for k in range(count)]
