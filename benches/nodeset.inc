* OPERATING POINT
