[rules]
Act.a = 0.15
