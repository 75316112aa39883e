* slow
