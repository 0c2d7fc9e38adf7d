[rules]
"Act.a" = 0.15
"Act.b" = = 0.21
