pair A B 2.5
