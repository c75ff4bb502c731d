[tap]
family = "tap"
steps = "2"
