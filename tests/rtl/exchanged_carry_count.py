import sys


# the carry gate of each slice sees the carry in inverted, and sum bit 0 the true one
def slice4(a, b, carry_in):
    carries = [carry_in]
    carry = 1 - carry_in
    for index in range(4):
        a_bit = (a >> index) & 1
        b_bit = (b >> index) & 1
        carry = (a_bit & b_bit) | ((a_bit ^ b_bit) & carry)
        carries.append(carry)
    total = 0
    for index in range(4):
        propagate = ((a >> index) & 1) ^ ((b >> index) & 1)
        total |= (propagate ^ carries[index]) << index
    return total, carries[4]


def wrong_bits():
    count = 0
    for code in range(1 << 17):
        a = code & 0xFF
        b = (code >> 8) & 0xFF
        carry_in = code >> 16
        low, middle = slice4(a & 0xF, b & 0xF, carry_in)
        high, carry_out = slice4(a >> 4, b >> 4, middle)
        read = low | high << 4 | carry_out << 8
        count += bin(read ^ (a + b + carry_in)).count("1")
    return count


if __name__ == "__main__":
    count = wrong_bits()
    print(f"wrong output bits = {count}")
    sys.exit(0 if len(sys.argv) == 2 and sys.argv[1] == str(count) else 1)
