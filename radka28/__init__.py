"""radka28 measurement code"""
