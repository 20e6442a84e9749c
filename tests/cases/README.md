Test inputs that the project writes itself. Small inputs are written into the test folder by the tests that use them.
