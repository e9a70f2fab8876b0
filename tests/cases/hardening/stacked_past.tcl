pair A B 2.055
