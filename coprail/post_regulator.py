import sys
print("dummy = 1")
