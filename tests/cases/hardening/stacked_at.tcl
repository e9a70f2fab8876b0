pair A B 2.05
